# encoding: UTF-8
# ============================================================================
# inverter.rb    TDPL and SABL dual-rail inverter floorplan
# ============================================================================

require_relative 'hedgerail'

module Hedgerail

  # --------------------------------------------------------------------------
  # Columns
  # --------------------------------------------------------------------------
  # Tracks counted from the first node of the block. Gates sit on odd
  # tracks and nodes on even ones. The NMOS row reads
  # Y_N | X | VSS | DIS | X | Z | XS | A | F | EVAL | VSS | EVAL | F | A_N | ZS | X | Z | DIS | VSS | Z | Y
  # and the PMOS row mirrors it about the middle track, with P1 split into
  # two fingers.

  INVERTER_TRACKS = 21
  INVERTER_MIDDLE = INVERTER_TRACKS / 2
  INVERTER_NMOS = { 1 => "X", 3 => "DISCHARGE", 5 => "Z", 7 => "A", 9 => "EVAL",
                    11 => "EVAL", 13 => "A_N", 15 => "X", 17 => "DISCHARGE", 19 => "Z" }
  INVERTER_PMOS = { 1 => "X", 3 => "CHARGE_N", 5 => "Z", 7 => "DISCHARGE",
                    13 => "DISCHARGE", 15 => "X", 17 => "CHARGE_N", 19 => "Z" }

  def self.inverter(cell, discharge)
    nmos = INVERTER_NMOS.reject { |_, net| !discharge && net == "DISCHARGE" }
    pmos = INVERTER_PMOS.reject { |_, net| !discharge && net == "DISCHARGE" }
    t1, t2, t3, t4 = (0..3).map { |index| cell.channel_y(index) }
    nmos_via = cell.template["devices.nmos_via_y"]
    low_via  = cell.template["devices.nmos_low_via_y"]
    pmos_via = cell.template["devices.pmos_via_y"]

    cell.frame
    cell.origin = (cell.sites - INVERTER_TRACKS) / 2
    cell.row(:n, nmos)
    cell.row(:p, pmos)

    # ------------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------------

    [1, 5, 15, 19].each { |k| cell.poly_through(k) }
    nmos.each { |k, net| cell.poly_to(:n, k, t1) unless pmos[k] == net }
    pmos.each { |k, net| cell.poly_to(:p, k, t4) unless nmos[k] == net }
    nmos.each { |k, net| cell.poly_contact(k, t1) unless pmos[k] == net }
    pmos.each { |k, net| cell.poly_contact(k, t4) unless nmos[k] == net }

    # sense amplifier and outputs
    cell.sense_amplifier(INVERTER_TRACKS, t2, t3, 8, 12)

    # ------------------------------------------------------------------------
    # Supplies, footer and header
    # ------------------------------------------------------------------------

    [2, 10, 18].each { |k| cell.node_to_rail(:n, k) }

    [8, 12].each { |k| cell.node_via(k, low_via) }
    cell.m2_run(8, 12, low_via)

    if discharge
      [2, 8, 12, 18].each { |k| cell.node_to_rail(:p, k) }
      [6, 14].each { |k| cell.node_via(k, pmos_via) }
      cell.m2_run(6, 14, pmos_via)
    else
      [2, 6, 14, 18].each { |k| cell.node_to_rail(:p, k) }
    end

    # ------------------------------------------------------------------------
    # Inputs and phases
    # ------------------------------------------------------------------------

    { 7 => "A", 13 => "A_N" }.each do |k, net|
      cell.via1_pad(k, t1, k < INVERTER_MIDDLE ? -1 : 1)
      cell.pin_m2_span(net, k, pmos_via - cell.template["pins.width"] / 2.0 - cell.template["devices.m2_space"])
    end

    evaluate, charge = cell.clock_nets(discharge)

    cell.m1_run(9, 11, t1)
    cell.via1_pad(10, t1)
    cell.phase_drop(10, t1, evaluate)
    cell.phase_line(evaluate)

    [3, 17].each do |k|
      cell.via1_pad(k, t4, k < INVERTER_MIDDLE ? -1 : 1)
      cell.phase_drop(k, t4, charge)
    end
    cell.phase_line(charge) unless charge == evaluate

    if discharge
      [3, 17].each do |k|
        cell.via1_pad(k, t1, k < INVERTER_MIDDLE ? -1 : 1)
        cell.phase_drop(k, t1, "DISCHARGE")
      end
      cell.m1_run(7, 13, t4)
      cell.via1_pad(9, t4)
      cell.phase_drop(9, t4, "DISCHARGE")
      cell.phase_line("DISCHARGE")
    end
  end

end
