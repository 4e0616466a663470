# encoding: UTF-8
# ============================================================================
# inverter.rb    TDPL and SABL dual-rail inverter floorplan
# ============================================================================

require_relative 'hedgerail'

module Hedgerail

  # --------------------------------------------------------------------------
  # Columns
  # --------------------------------------------------------------------------
  # Gates sit on even tracks and nodes on odd ones. The NMOS row reads
  # Y_N | X | VSS | DIS | X | Z | XS | A | F | EVAL | VSS | EVAL | F | A_N | ZS | X | Z | DIS | VSS | Z | Y
  # and the PMOS row mirrors it about track 13, with P1 split into two
  # fingers on tracks 10 and 16.

  INVERTER_NMOS = { 4 => "X", 6 => "DISCHARGE", 8 => "Z", 10 => "A", 12 => "EVAL",
                    14 => "EVAL", 16 => "A_N", 18 => "X", 20 => "DISCHARGE", 22 => "Z" }
  INVERTER_PMOS = { 4 => "X", 6 => "CHARGE_N", 8 => "Z", 10 => "DISCHARGE",
                    16 => "DISCHARGE", 18 => "X", 20 => "CHARGE_N", 22 => "Z" }

  def self.inverter(cell, discharge)
    nmos = INVERTER_NMOS.reject { |_, net| !discharge && net == "DISCHARGE" }
    pmos = INVERTER_PMOS.reject { |_, net| !discharge && net == "DISCHARGE" }
    t1, t2, t3, t4 = (0..3).map { |index| cell.channel_y(index) }
    nmos_via = cell.template["devices.nmos_via_y"]
    low_via  = cell.template["devices.nmos_low_via_y"]
    pmos_via = cell.template["devices.pmos_via_y"]

    cell.frame
    cell.row(:n, nmos)
    cell.row(:p, pmos)

    # ------------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------------

    [4, 8, 18, 22].each { |k| cell.poly_through(k) }
    nmos.each { |k, net| cell.poly_to(:n, k, t1) unless pmos[k] == net }
    pmos.each { |k, net| cell.poly_to(:p, k, t4) unless nmos[k] == net }
    nmos.each { |k, net| cell.poly_contact(k, t1) unless pmos[k] == net }
    pmos.each { |k, net| cell.poly_contact(k, t4) unless nmos[k] == net }

    # cross-coupling
    [4, 18].each { |k| cell.poly_contact(k, t2) }
    [8, 22].each { |k| cell.poly_contact(k, t3) }
    cell.m1_run(4, 18, t2)
    cell.m1_run(8, 22, t3)
    cell.label_m1("X", cell.track_x(11), t2)
    cell.label_m1("Z", cell.track_x(15), t3)

    # ------------------------------------------------------------------------
    # Sense nodes and outputs
    # ------------------------------------------------------------------------

    { 7 => t2, 19 => t3 }.each do |k, y|
      [nmos_via, pmos_via].each do |row_y|
        cell.node_bridge(k, row_y)
        cell.via1(cell.track_x(k), row_y)
      end
      cell.via1_pad(k, y)
      cell.m2_column(k, nmos_via, pmos_via)
    end

    { 3 => "Y_N", 23 => "Y" }.each do |k, net|
      [nmos_via, pmos_via].each do |row_y|
        cell.node_bridge(k, row_y)
        cell.via1(cell.track_x(k), row_y)
      end
      cell.pin_m2(net, k, nmos_via, pmos_via)
    end

    # ------------------------------------------------------------------------
    # Supplies, footer and header
    # ------------------------------------------------------------------------

    [5, 13, 21].each { |k| cell.node_to_rail(:n, k) }

    [11, 15].each do |k|
      cell.node_bridge(k, low_via)
      cell.via1(cell.track_x(k), low_via)
    end
    cell.m2_run(11, 15, low_via)

    if discharge
      [5, 11, 15, 21].each { |k| cell.node_to_rail(:p, k) }
      [9, 17].each do |k|
        cell.node_bridge(k, pmos_via)
        cell.via1(cell.track_x(k), pmos_via)
      end
      cell.m2_run(9, 17, pmos_via)
    else
      [5, 9, 17, 21].each { |k| cell.node_to_rail(:p, k) }
    end

    # ------------------------------------------------------------------------
    # Inputs and phases
    # ------------------------------------------------------------------------

    { 10 => "A", 16 => "A_N" }.each do |k, net|
      cell.via1_pad(k, t1, k < 13 ? -1 : 1)
      cell.pin_m2_span(net, k, pmos_via - cell.template["pins.width"] / 2.0 - cell.template["devices.m2_space"])
    end

    cell.m1_run(12, 14, t1)
    cell.via1_pad(13, t1)
    cell.phase_drop(13, t1, "EVAL")
    cell.phase_line("EVAL")

    [6, 20].each do |k|
      cell.via1_pad(k, t4, k < 13 ? -1 : 1)
      cell.phase_drop(k, t4, "CHARGE_N")
    end
    cell.phase_line("CHARGE_N")

    if discharge
      [6, 20].each do |k|
        cell.via1_pad(k, t1, k < 13 ? -1 : 1)
        cell.phase_drop(k, t1, "DISCHARGE")
      end
      cell.m1_run(10, 16, t4)
      cell.via1_pad(12, t4)
      cell.phase_drop(12, t4, "DISCHARGE")
      cell.phase_line("DISCHARGE")
    end
  end

end
