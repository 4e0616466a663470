# encoding: UTF-8
# ============================================================================
# and2.rb    TDPL and SABL dual-rail AND2 floorplan
# ============================================================================

require_relative 'hedgerail'

module Hedgerail

  # --------------------------------------------------------------------------
  # Columns
  # --------------------------------------------------------------------------
  # Tracks counted from the first node of the block. Gates sit on odd
  # tracks and nodes on even ones. The NMOS row breaks on tracks 9, 13 and
  # 21 into
  # Y_N | X | VSS | DIS | X | Z | XS | B_N | F
  # F | EVAL | VSS
  # VSS | EVAL | F | B | M | A_N | XS
  # M | A | ZS | X | Z | DIS | VSS | Z | Y
  # and the PMOS row keeps the inverter's two ends. P1's fingers and P10
  # stand alone above the breaks and take their gates down to T1.
  #
  # M's two nodes are near, and XS takes the long join, because M couples
  # into a sense node for some input values only. XS runs on T4 beside X,
  # whose charge it follows, so X takes T3 and Z takes T2.

  AND2_TRACKS          = 31
  AND2_MIDDLE          = AND2_TRACKS / 2
  AND2_NMOS            = { 1 => "X", 3 => "DISCHARGE", 5 => "Z", 7 => "B_N", 11 => "EVAL",
                           15 => "EVAL", 17 => "B", 19 => "A_N", 23 => "A", 25 => "X",
                           27 => "DISCHARGE", 29 => "Z" }
  AND2_PMOS            = { 1 => "X", 3 => "CHARGE_N", 5 => "Z", 9 => "DISCHARGE", 13 => "DISCHARGE",
                           21 => "CHARGE_N", 25 => "X", 27 => "CHARGE_N", 29 => "Z" }
  AND2_PRECHARGE       = 21
  AND2_PRECHARGE_WIDTH = 0.30
  AND2_HEADER          = [9, 13]

  def self.and2(cell, discharge)
    nmos = AND2_NMOS.reject { |_, net| !discharge && net == "DISCHARGE" }
    pmos = AND2_PMOS.reject { |k, net| !discharge && (net == "DISCHARGE" || k == AND2_PRECHARGE) }
    t1, t2, t3, t4 = (0..3).map { |index| cell.channel_y(index) }
    nmos_via    = cell.template["devices.nmos_via_y"]
    low_via     = cell.template["devices.nmos_low_via_y"]
    pmos_via    = cell.template["devices.pmos_via_y"]
    pmos_bottom = cell.template["devices.pmos_activ"][0]
    reach       = cell.template["devices.node_reach"]
    landing     = cell.template["devices.via"] / 2.0 + cell.template["devices.m1_via_endcap"]
    m2_reach    = cell.template["devices.via"] / 2.0 + cell.template["devices.m2_via_endcap"]
    m2_space    = cell.template["devices.m2_space"]
    pin_half    = cell.template["pins.width"] / 2.0

    cell.frame
    cell.origin = (cell.sites - AND2_TRACKS) / 2
    cell.row(:n, nmos)
    cell.row(:p, pmos, pmos.has_key?(AND2_PRECHARGE) ? { AND2_PRECHARGE => AND2_PRECHARGE_WIDTH } : {})

    # ------------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------------
    # PMOS gates above an NMOS break reach down to T1, because T4 carries XS
    # across the middle of the block.

    [1, 5, 25, 29].each { |k| cell.poly_through(k) }
    nmos.each do |k, net|
      next if pmos[k] == net
      cell.poly_to(:n, k, t1)
      cell.poly_contact(k, t1)
    end
    pmos.each do |k, net|
      next if nmos[k] == net
      y = AND2_NMOS.has_key?(k) ? t4 : t1
      cell.poly_to(:p, k, y)
      cell.poly_contact(k, y)
    end

    # sense amplifier and outputs
    cell.sense_amplifier(AND2_TRACKS, t3, t2, 12, 16)

    # ------------------------------------------------------------------------
    # Pull-down network
    # ------------------------------------------------------------------------

    # F and M
    [[8, 10, 16], [18, 22]].each do |nodes|
      nodes.each { |k| cell.node_via(k, low_via) }
      cell.m2_run(nodes.min, nodes.max, low_via)
    end
    cell.label_m1("M", cell.track_x(18), low_via)

    # XS node 20 rises in Metal1 to T1, because the M run passes below it
    cell.node_via(6, nmos_via)
    cell.m2_column(6, nmos_via, t4)
    x = cell.track_x(20)
    cell.node_bridge(20, nmos_via)
    cell.box("Metal1", x - landing, nmos_via, x + landing, t1)
    cell.via1_pad(20, t1)
    cell.m2_column(20, t1, t4)
    [6, 20].each { |k| cell.via1_pad(k, t4) }
    cell.m1_run(6, 20, t4)

    # P10 drain
    if pmos.has_key?(AND2_PRECHARGE)
      x = cell.track_x(AND2_PRECHARGE + 1)
      cell.m2_column(AND2_PRECHARGE + 1, low_via, t4)
      cell.via1_pad(AND2_PRECHARGE + 1, t4)
      cell.box("Metal1", x - reach, t4, x + reach, pmos_bottom)
    end

    # ------------------------------------------------------------------------
    # Supplies, footer and header
    # ------------------------------------------------------------------------
    # VP is joined above the CHARGE_N line, not on the PMOS via track,
    # because P10's drop to that line stands inside the run.

    [2, 12, 14, 28].each { |k| cell.node_to_rail(:n, k) }

    if discharge
      vp_via = cell.phase_y("CHARGE_N") + m2_reach + m2_space + pin_half
      [2, 10, 12, 20, 28].each { |k| cell.node_to_rail(:p, k) }
      [6, 8, 14, 24].each { |k| cell.node_via(k, vp_via) }
      cell.m2_run(6, 24, vp_via)
    else
      [2, 6, 24, 28].each { |k| cell.node_to_rail(:p, k) }
    end

    # ------------------------------------------------------------------------
    # Inputs and phases
    # ------------------------------------------------------------------------

    # Input pins start above the F and M runs, not at the row's clearance
    pin_low  = low_via + pin_half + m2_space
    pin_high = pmos_via - pin_half - m2_space
    inputs   = { 7 => ["B_N", -1], 17 => ["B", 1], 19 => ["A_N", -1], 23 => ["A", 1] }
    inputs.each do |k, (net, side)|
      cell.via1_pad(k, t1, side)
      cell.pin_m2_span(net, k, pin_high, pin_low)
    end

    evaluate, charge = cell.clock_nets(discharge)

    [11, 15].each do |k|
      cell.via1_pad(k, t1, 1)
      cell.phase_drop(k, t1, evaluate)
    end
    cell.phase_line(evaluate)

    [3, 27].each do |k|
      cell.via1_pad(k, t4, k < AND2_MIDDLE ? -1 : 1)
      cell.phase_drop(k, t4, charge)
    end
    cell.phase_line(charge) unless charge == evaluate

    if discharge
      cell.via1_pad(AND2_PRECHARGE, t1, 1)
      cell.phase_drop(AND2_PRECHARGE, t1, "CHARGE_N")

      [3, 27].each do |k|
        cell.via1_pad(k, t1, k < AND2_MIDDLE ? -1 : 1)
        cell.phase_drop(k, t1, "DISCHARGE")
      end
      AND2_HEADER.each do |k|
        cell.via1_pad(k, t1, 1)
        cell.phase_drop(k, t1, "DISCHARGE")
      end
      cell.phase_line("DISCHARGE")
    end
  end

end
