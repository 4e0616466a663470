# encoding: UTF-8
# ============================================================================
# xor2.rb    TDPL and SABL dual-rail XOR2 floorplan
# ============================================================================

require_relative 'hedgerail'

module Hedgerail

  # --------------------------------------------------------------------------
  # Columns
  # --------------------------------------------------------------------------
  # Tracks counted from the first node of the block. Gates sit on odd
  # tracks and nodes on even ones. The NMOS row breaks on tracks 11 and 21
  # into
  # Y_N | X | VSS | DIS | X | Z | XS | A | M | A_N | ZS
  # M | B | F | EVAL | VSS | EVAL | F | B_N | N
  # XS | A_N | N | A | ZS | X | Z | DIS | VSS | Z | Y
  # and the PMOS row keeps the inverter's two ends. P1's fingers stand on
  # tracks 7 and 25 and share VP with P2 and P4.
  #
  # A, A_N and P1's gate each join in one poly line across the channel, at
  # three heights that nest, so that T1 keeps the gate contacts of the
  # middle and T4 carries XS. ZS crosses above the channel in Metal2, and
  # VP above ZS.

  XOR2_TRACKS = 33
  XOR2_MIDDLE = XOR2_TRACKS / 2
  XOR2_NMOS   = { 1 => "X", 3 => "DISCHARGE", 5 => "Z", 7 => "A", 9 => "A_N",
                  13 => "B", 15 => "EVAL", 17 => "EVAL", 19 => "B_N", 23 => "A_N",
                  25 => "A", 27 => "X", 29 => "DISCHARGE", 31 => "Z" }
  XOR2_PMOS   = { 1 => "X", 3 => "CHARGE_N", 5 => "Z", 7 => "DISCHARGE",
                  25 => "DISCHARGE", 27 => "X", 29 => "CHARGE_N", 31 => "Z" }
  XOR2_HEADER = [7, 25]

  # Poly line heights in um. Each line keeps the kit's 0.18 um poly space
  # to the T1 contact pads or to the line below it, and the tap's landing
  # keeps the Metal1 space to T4.
  XOR2_A_N_LINE       = 1.76
  XOR2_A_LINE         = 2.07
  XOR2_DISCHARGE_LINE = 2.465
  XOR2_DISCHARGE_TAP  = 2.80

  def self.xor2(cell, discharge)
    nmos = XOR2_NMOS.reject { |_, net| !discharge && net == "DISCHARGE" }
    pmos = XOR2_PMOS.reject { |_, net| !discharge && net == "DISCHARGE" }
    t1, t2, t3, t4 = (0..3).map { |index| cell.channel_y(index) }
    nmos_via    = cell.template["devices.nmos_via_y"]
    low_via     = cell.template["devices.nmos_low_via_y"]
    pmos_via    = cell.template["devices.pmos_via_y"]
    pmos_band   = cell.template["devices.pmos_activ"]
    vdd_y       = cell.template["rails.vdd_y"]
    half        = cell.template["devices.length"] / 2.0
    contact     = cell.template["devices.contact"]
    reach       = cell.template["devices.node_reach"]
    landing     = cell.template["devices.via"] / 2.0 + cell.template["devices.m1_via_endcap"]
    landing_top = cell.template["devices.via"] / 2.0 + cell.template["devices.m1_via_enclosure"]
    m2_reach    = cell.template["devices.via"] / 2.0 + cell.template["devices.m2_via_endcap"]
    m2_space    = cell.template["devices.m2_space"]
    pin_width   = cell.template["pins.width"]
    pin_half    = pin_width / 2.0

    cell.frame
    cell.origin = (cell.sites - XOR2_TRACKS) / 2
    cell.row(:n, nmos)
    cell.row(:p, pmos)

    # ------------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------------

    [1, 5, 27, 31].each { |k| cell.poly_through(k) }
    [3, 13, 15, 17, 19, 29].each do |k|
      next unless nmos.has_key?(k)
      cell.poly_to(:n, k, t1)
      cell.poly_contact(k, t1)
    end
    [3, 29].each do |k|
      cell.poly_to(:p, k, t4)
      cell.poly_contact(k, t4)
    end

    # input lines
    { XOR2_A_N_LINE => [9, 23], XOR2_A_LINE => [7, 25] }.each do |y, (left, right)|
      [left, right].each { |k| cell.poly_to(:n, k, y + half) }
      cell.box("GatPoly", cell.track_x(left) - half, y - half, cell.track_x(right) + half, y + half)
    end
    [23, 25].each { |k| cell.poly_contact(k, t1) }

    # P1 gates, tapped above the channel where the PMOS row is empty
    if discharge
      XOR2_HEADER.each { |k| cell.poly_to(:p, k, XOR2_DISCHARGE_LINE - half) }
      left, right = XOR2_HEADER
      cell.box("GatPoly", cell.track_x(left) - half, XOR2_DISCHARGE_LINE - half,
               cell.track_x(right) + half, XOR2_DISCHARGE_LINE + half)
      # The tap's poly is filled down to the line, because a narrow neck
      # leaves a notch under the pad
      x   = cell.track_x(9)
      pad = contact / 2.0 + cell.template["devices.poly_contact_enclosure"]
      cell.box("GatPoly", x - pad, XOR2_DISCHARGE_LINE, x + pad, XOR2_DISCHARGE_TAP)
      cell.poly_contact(9, XOR2_DISCHARGE_TAP)
    end

    # sense amplifier and outputs
    cell.sense_amplifier(XOR2_TRACKS, t2, t3, 14, 18)

    # ------------------------------------------------------------------------
    # Pull-down network
    # ------------------------------------------------------------------------

    # M, F and N
    [[8, 12], [14, 18], [20, 24]].each do |nodes|
      nodes.each { |k| cell.node_via(k, low_via) }
      cell.m2_run(nodes.min, nodes.max, low_via)
    end
    cell.label_m1("M", cell.track_x(8), low_via)
    cell.label_m1("N", cell.track_x(24), low_via)

    # Nodes 10 and 22 rise in Metal1 to T1, because M and N pass below them
    [10, 22].each do |k|
      x = cell.track_x(k)
      cell.node_bridge(k, nmos_via)
      cell.box("Metal1", x - landing, nmos_via, x + landing, t1)
      cell.via1_pad(k, t1)
    end

    # XS on T4
    cell.node_via(6, nmos_via)
    cell.m2_column(6, nmos_via, t4)
    cell.m2_column(22, t1, t4)
    [6, 22].each { |k| cell.via1_pad(k, t4) }
    cell.m1_run(6, 22, t4)
    cell.label_m1("XS", cell.track_x(14), t4)

    # ZS in Metal2 above the T4 vias
    zs_y = t4 + m2_reach + m2_space + pin_half
    cell.node_via(26, nmos_via)
    cell.m2_column(26, nmos_via, zs_y)
    cell.m2_column(10, t1, zs_y)
    cell.m2_run(10, 26, zs_y)
    cell.label_m1("ZS", cell.track_x(10), t1)

    # ------------------------------------------------------------------------
    # Supplies, footer and header
    # ------------------------------------------------------------------------

    [2, 16, 30].each { |k| cell.node_to_rail(:n, k) }
    [2, 30].each { |k| cell.node_to_rail(:p, k) }

    if discharge
      # P1's outer nodes are tied from their single contact column, which
      # keeps the tap on track 9 clear of the tie
      { 8 => -1, 24 => 1 }.each do |k, side|
        x = cell.track_x(k) + side * (reach - contact / 2.0)
        cell.box("Metal1", x - contact / 2.0, pmos_band[0], x + contact / 2.0, vdd_y)
      end

      # VP joins above ZS, from node 6 and from T4 beside node 26
      vp_y = zs_y + m2_reach + m2_space + pin_half
      cell.node_via(6, pmos_via)
      cell.m2_column(6, pmos_via, vp_y)
      x = cell.track_x(26)
      cell.box("Metal1", x - reach, t4, x + reach, pmos_via)
      cell.via1_pad(27, t4)
      cell.box("Metal1", x, t4 - landing_top, cell.track_x(27), t4 + landing_top)
      cell.m2_column(27, t4, vp_y)
      cell.m2_run(6, 27, vp_y)
    else
      [6, 26].each { |k| cell.node_to_rail(:p, k) }
    end

    # ------------------------------------------------------------------------
    # Inputs and phases
    # ------------------------------------------------------------------------

    # Input pins hang below T1, because ZS and XS cross the channel above
    pin_low  = low_via + pin_half + m2_space
    pin_high = pin_low + cell.snap(cell.template["devices.m2_min_area"] / pin_width)
    inputs   = { 13 => ["B", -1], 19 => ["B_N", 1], 23 => ["A_N", 1], 25 => ["A", 1] }
    inputs.each do |k, (net, side)|
      cell.via1_pad(k, t1, side)
      cell.pin_m2_span(net, k, pin_high, pin_low)
    end

    evaluate, charge = cell.clock_nets(discharge)

    cell.m1_run(15, 17, t1)
    cell.via1_pad(16, t1)
    cell.phase_drop(16, t1, evaluate)
    cell.phase_line(evaluate)

    [3, 29].each do |k|
      cell.via1_pad(k, t4, k < XOR2_MIDDLE ? -1 : 1)
      cell.phase_drop(k, t4, charge)
    end
    cell.phase_line(charge) unless charge == evaluate

    if discharge
      [3, 29].each do |k|
        cell.via1_pad(k, t1, k < XOR2_MIDDLE ? -1 : 1)
        cell.phase_drop(k, t1, "DISCHARGE")
      end
      cell.via1_pad(9, XOR2_DISCHARGE_TAP, 1)
      cell.phase_drop(9, XOR2_DISCHARGE_TAP, "DISCHARGE")
      cell.phase_line("DISCHARGE")
    end
  end

end
