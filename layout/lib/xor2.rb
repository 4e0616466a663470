# encoding: UTF-8
# ============================================================================
# xor2.rb    TDPL and SABL dual-rail XOR2 floorplan
# ============================================================================

require_relative 'hedgerail'

module Hedgerail

  # --------------------------------------------------------------------------
  # Floorplan
  # --------------------------------------------------------------------------
  # The sense amplifier sits in the middle with X and Z on one column each
  # through both rows, so that both cross links stay in the pocket between
  # them. The A pair network fills the left end and the B pair network the
  # right end. N, ZS, F and XS run in Metal2 over the NMOS row, M one lane
  # up in the channel and VP over the PMOS row. In TDPL, P10 and P11 end the
  # PMOS row above the M and N ends of the NMOS row, and a Metal1 leg past
  # each row end joins the two nodes.

  XOR2_NMOS = "M N6 XS N13 N N12 ZS N5 M | Y_N N8 VSS N1 X N2 XS | " \
              "ZS N3 Z N4 VSS N9 Y | M N10 F N7 VSS N7 F N11 N"
  XOR2_PMOS = "M P10 VDD P1 VP | Y_N P8 VDD P8 Y_N P8 VDD P3 X P2 VP | " \
              "VP P4 Z P5 VDD P9 Y P9 VDD P9 Y | VP P1 VDD P11 N"

  # First node of each row from the mirror axis, in um
  XOR2_NMOS_START = -4.335
  XOR2_PMOS_START = -4.335

  # Metal2 lanes, in um
  XOR2_N_LANE   = 0.21
  XOR2_ZS_LANE  = 0.62
  XOR2_XS_LANE  = 1.03
  XOR2_M_LANE   = 1.44
  XOR2_VP_LANE  = 3.14

  # Channel heights, in um
  XOR2_GATE_ROW  = 1.40
  XOR2_LINK_ROW  = 1.79
  XOR2_STACK_ROW = 1.89
  XOR2_A_LOW     = 1.90
  XOR2_PIN_ROW   = 1.95
  XOR2_CHARGE    = 2.395
  XOR2_A_ROW     = 2.40
  XOR2_BAR_ROW   = 2.45

  # Return legs of M and N beyond the row ends, from the mirror axis, in um
  XOR2_RETURN = 4.72

  # Pin tracks, counted out from the middle
  XOR2_PINS      = { "A" => -9, "A_N" => -6, "Y_N" => -4, "Y" => 4, "B" => 6, "B_N" => 9 }
  XOR2_TDPL_PINS = XOR2_PINS.merge("A" => -8)

  # Drop lists and renames of each style
  XOR2_TDPL_DROP   = %w[]
  XOR2_SABL_DROP   = %w[P1 P10 P11 N1 N4]
  XOR2_SABL_RENAME = { "VP" => "VDD" }

  # --------------------------------------------------------------------------
  # Helpers
  # --------------------------------------------------------------------------

  # Poly contact with Via1 and Via2 on top, landing on a phase line. The
  # Metal1 and Metal2 patches bring the stack up to the least areas.
  def self.xor2_phase_stack(cell, x, y, m1_left, m1_right, m1_half)
    cell.poly_contact(x, y, :y)
    cell.via1_stack(x, y, m1: :y, m2: :x)
    cell.box("Metal1", m1_left, y - m1_half, m1_right, y + m1_half)
    cell.box("Metal2", x - 0.25, y - 0.14, x + 0.25, y + 0.15)
    cell.via2_stack(x, y, m2: :x)
  end

  # Metal1 span of a pad on the inner gate, widened over the supply column
  def self.xor2_outward(x, u)
    [x + 0.305 * (u <=> 0), x - 0.11 * (u <=> 0)].minmax
  end

  # Left P1 stack, its via leaning right of the contact to clear the A pin
  def self.xor2_leaning_stack(cell, at, y)
    cell.poly_contact(at.(-3.455), y, :y)
    cell.via1_stack(at.(-3.355), y, m1: :y, m2: :x)
    cell.box("Metal1", at.(-3.535), y - 0.175, at.(-3.25), y + 0.175)
    cell.box("Metal2", at.(-3.50), y - 0.14, at.(-3.19), y + 0.33)
    cell.via2_stack(at.(-3.355), y, m2: :x)
  end

  # P10 and P11 on CHARGE_N, with M and N returned round the row ends. The
  # P10 contact stands outside its gate, clear of the A pin.
  def self.xor2_inner_precharge(cell, at, charge)
    y     = XOR2_CHARGE
    line  = cell.phase_y(charge)
    left  = at.(-4.35)
    right = cell.gate(:p, 13)

    cell.gate_to(:p, 0, y)
    cell.box("GatPoly", left, y - 0.15, cell.gate(:p, 0), y + 0.15)
    cell.gate_to(:p, 13, y)
    [[left,  left - 0.11,  left + 0.18,   y - 0.185],
     [right, right - 0.11, right + 0.305, y - 0.145]].each do |x, m1_left, m1_right, m1_bottom|
      cell.poly_contact(x, y, :y)
      cell.via1_stack(x, y, m1: :y, m2: :y)
      cell.box("Metal1", m1_left, m1_bottom, m1_right, y + 0.145)
      cell.box("Metal2", x - 0.13, y - 0.145, x + 0.13, line + 0.1)
      cell.via2_stack(x, line, m2: :x)
    end

    # The low leg is as tall as the N via landing, which it runs past
    low  = cell.template["devices.nmos_low_via_y"]
    high = cell.template["devices.pmos_via_y"]
    half = cell.template["devices.contact"] / 2.0
    leg  = cell.template["devices.via"] / 2.0 + cell.template["devices.m1_via_enclosure"]
    [[-4.335, -XOR2_RETURN], [4.335, XOR2_RETURN]].each do |node, edge|
      outer = at.(edge) + half * (edge <=> 0)
      cell.box("Metal1", at.(node), low - leg, outer, low + leg)
      cell.wire("Metal1", [at.(edge), low], [at.(edge), high], [at.(node), high])
    end
  end

  # Metal1 from a node strap up to a lane, with Via1 and Metal2 landing
  def self.xor2_riser(cell, x, top)
    half = cell.template["devices.contact"] / 2.0
    cell.box("Metal1", x - half, cell.template["devices.nmos_activ"][1], x + half, top)
    cell.via1_stack(x, top, m1: :y, m2: :x)
  end

  # --------------------------------------------------------------------------
  # Cell
  # --------------------------------------------------------------------------

  def self.xor2(cell, discharge)
    drop   = discharge ? XOR2_TDPL_DROP : XOR2_SABL_DROP
    rename = discharge ? {} : XOR2_SABL_RENAME
    mid    = cell.width / 2.0
    at     = ->(u) { (mid + u).round(3) }
    n_activ = cell.template["devices.nmos_activ"]
    p_activ = cell.template["devices.pmos_activ"]
    low_via = cell.template["devices.nmos_low_via_y"]

    cell.frame
    cell.row(:n, XOR2_NMOS, drop: drop, at: at.(XOR2_NMOS_START))
    cell.row(:p, XOR2_PMOS, drop: drop, rename: rename, at: at.(XOR2_PMOS_START))

    evaluate, charge = cell.clock_nets(discharge)

    # ------------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------------

    # N8/P8, N2/P2, N3/P4, N9/P9
    [[4, 4], [6, 6], [7, 7], [9, 9]].each { |n, p| cell.gate_through(n, p) }

    # output inverter fingers
    [[2, 3, 4], [11, 10, 9]].each do |fingers|
      fingers.first(2).each { |p| cell.gate_to(:p, p, XOR2_BAR_ROW) }
      cell.poly_bar(cell.gate(:p, fingers[0]), cell.gate(:p, fingers[2]), XOR2_BAR_ROW)
    end

    # ------------------------------------------------------------------------
    # Sense amplifier
    # ------------------------------------------------------------------------

    # X and Z straight through the channel
    half = cell.template["devices.contact"] / 2.0
    [-0.765, 0.765].each { |u| cell.box("Metal1", at.(u) - half, n_activ[1], at.(u) + half, p_activ[0]) }

    # X reaches P8 and P4, Z reaches P9 on the same row and P2 higher up
    cell.poly_contact(at.(-1.415), XOR2_GATE_ROW, :y)
    cell.poly_contact(at.(0.395), XOR2_GATE_ROW, :y)
    cell.wire("Metal1", [at.(-1.415), XOR2_GATE_ROW], [at.(0.395), XOR2_GATE_ROW])
    cell.poly_contact(at.(1.415), XOR2_GATE_ROW, :y)
    cell.wire("Metal1", [at.(0.765), XOR2_GATE_ROW], [at.(1.415), XOR2_GATE_ROW])
    cell.poly_contact(at.(-0.395), XOR2_LINK_ROW, :y)
    cell.wire("Metal1", [at.(-0.395), XOR2_LINK_ROW], [at.(0.765), XOR2_LINK_ROW])

    # Y_N and Y
    [-1.785, 1.785].each { |u| cell.box("Metal1", at.(u) - half, n_activ[1], at.(u) + half, p_activ[0]) }
    [[-2.805, -1.785], [2.805, 1.785]].each do |outer, inner|
      cell.box("Metal1", at.(outer) - half, XOR2_BAR_ROW - half, at.(outer) + half, p_activ[0])
      cell.wire("Metal1", [at.(outer), XOR2_BAR_ROW], [at.(inner), XOR2_BAR_ROW])
    end

    # ------------------------------------------------------------------------
    # Pull-down network
    # ------------------------------------------------------------------------

    # N along the row's foot, rising to each end
    [-3.315, 4.335].each do |u|
      cell.via1_stack(at.(u), low_via, m1: :x, m2: :y)
      cell.wire("Metal2", [at.(u), XOR2_N_LANE], [at.(u), low_via])
    end
    cell.wire("Metal2", [at.(-3.315), XOR2_N_LANE], [at.(4.335), XOR2_N_LANE])

    # ZS and F on one lane, XS above
    [[-2.805, 0.255, XOR2_ZS_LANE], [2.805, 3.825, XOR2_ZS_LANE],
     [-3.825, -0.255, XOR2_XS_LANE]].each do |left, right, y|
      [left, right].each { |u| cell.via1_stack(at.(u), y, m1: :x, m2: :x) }
      cell.wire("Metal2", [at.(left), y], [at.(right), y])
    end

    # M in the channel
    [-4.335, -2.295, 2.295].each { |u| xor2_riser(cell, at.(u), XOR2_M_LANE) }
    cell.wire("Metal2", [at.(-4.335), XOR2_M_LANE], [at.(2.295), XOR2_M_LANE])

    # ------------------------------------------------------------------------
    # Inputs
    # ------------------------------------------------------------------------

    # A high, A_N low. Under P10 the TDPL A contact sits low and A climbs
    # through its pin.
    cell.gate_to(:n, 2, XOR2_A_ROW)
    cell.poly_contact(at.(-3.175), XOR2_A_ROW, :y)
    if discharge
      cell.gate_to(:n, 0, XOR2_A_LOW)
      cell.poly_contact(at.(-4.08), XOR2_A_LOW, :y)
      cell.box("Metal1", at.(-4.16), XOR2_A_LOW - 0.13, at.(-3.735), XOR2_A_LOW + 0.13)
      cell.wire("Metal1", [at.(-3.84), XOR2_A_ROW], [at.(-3.175), XOR2_A_ROW])
    else
      cell.gate_to(:n, 0, XOR2_A_ROW)
      cell.poly_contact(at.(-4.08), XOR2_A_ROW, :y)
      cell.wire("Metal1", [at.(-4.32), XOR2_A_ROW], [at.(-3.175), XOR2_A_ROW])
      cell.box("Metal1", at.(-4.465), XOR2_A_ROW - 0.13, at.(-4.0), XOR2_A_ROW + 0.13)
    end

    [1, 3].each { |k| cell.gate_to(:n, k, XOR2_GATE_ROW) }
    cell.poly_contact(at.(-3.57), XOR2_GATE_ROW, :x)
    cell.poly_contact(at.(-2.665), XOR2_GATE_ROW, :y)
    cell.wire("Metal1", [at.(-3.57), XOR2_GATE_ROW], [at.(-2.665), XOR2_GATE_ROW])
    cell.wire("Metal1", [at.(-2.88), XOR2_GATE_ROW], [at.(-2.88), XOR2_PIN_ROW])
    cell.box("Metal1", at.(-2.96), XOR2_GATE_ROW - 0.13, at.(-2.585), XOR2_GATE_ROW + 0.13)

    # B and B_N
    [10, 13].each { |k| cell.gate_to(:n, k, XOR2_GATE_ROW) }
    cell.poly_contact(at.(2.665), XOR2_GATE_ROW, :y)
    cell.wire("Metal1", [at.(2.665), XOR2_GATE_ROW], [at.(2.665), XOR2_PIN_ROW], [at.(2.88), XOR2_PIN_ROW])
    cell.box("Metal1", at.(2.585), XOR2_PIN_ROW - 0.105, at.(3.025), XOR2_PIN_ROW + 0.105)
    cell.poly_contact(at.(4.195), XOR2_GATE_ROW, :y)
    cell.box("Metal1", at.(4.115), 1.26, at.(4.425), 1.56)

    pins     = discharge ? XOR2_TDPL_PINS : XOR2_PINS
    centre   = (cell.track_count - 1) / 2
    track    = ->(net) { centre + pins[net] }
    pin_low  = XOR2_PIN_ROW - 0.15
    pin_high = pin_low + 0.75
    { "A" => XOR2_A_ROW, "A_N" => XOR2_PIN_ROW, "Y_N" => XOR2_PIN_ROW + 0.1,
      "Y" => XOR2_PIN_ROW + 0.1, "B" => XOR2_PIN_ROW }.each do |net, y|
      k = track.(net)
      cell.via1_stack(cell.track_x(k), y, m1: :x, m2: :y)
      next if discharge && net == "A"

      cell.pin_m2_span(net, k, [pin_high, y + 0.2].max, [pin_low, y - 0.2].min)
    end
    if discharge
      cell.via1_stack(cell.track_x(track.("A")), XOR2_A_LOW, m1: :y, m2: :y)
      cell.pin_m2_span("A", track.("A"), XOR2_A_ROW + 0.2, XOR2_A_LOW - 0.145)
    end

    # The TDPL B_N via lands narrow to clear the N return, and sits 0.02 um
    # higher so that its landing's endcap keeps off the N strap.
    if discharge
      cell.via1_stack(cell.track_x(track.("B_N")), XOR2_GATE_ROW + 0.02, m1: :y, m2: :y)
    else
      cell.via1_stack(cell.track_x(track.("B_N")), XOR2_GATE_ROW, m1: :x, m2: :y)
    end
    cell.pin_m2_span("B_N", track.("B_N"), XOR2_GATE_ROW + 0.45, XOR2_GATE_ROW - 0.30)

    # ------------------------------------------------------------------------
    # Phases
    # ------------------------------------------------------------------------

    # evaluation footer
    [11, 12].each { |k| cell.gate_to(:n, k, XOR2_GATE_ROW) }
    cell.poly_contact(at.(3.175), XOR2_GATE_ROW, :x)
    cell.poly_contact(at.(3.685), XOR2_GATE_ROW, :x)
    cell.wire("Metal1", [at.(3.175), XOR2_GATE_ROW], [at.(3.685), XOR2_GATE_ROW])
    cell.via1_stack(at.(3.43), XOR2_GATE_ROW, m1: :x, m2: :x)
    cell.box("Metal2", at.(3.285), cell.phase_y(evaluate) - 0.1, at.(3.575), XOR2_GATE_ROW + 0.1)
    cell.via2_stack(at.(3.43), cell.phase_y(evaluate), m2: :x)
    cell.phase_line(evaluate)

    # pre-charge gates P3 and P5
    [5, 8].each { |k| cell.gate_to(:p, k, XOR2_CHARGE) }
    [-1.135, 1.135].each do |u|
      cell.poly_contact(at.(u), XOR2_CHARGE, :y)
      cell.via1_stack(at.(u), XOR2_CHARGE, m1: :y, m2: :y)
      left, right = xor2_outward(at.(u), u)
      cell.box("Metal1", left, XOR2_CHARGE - 0.145, right, XOR2_CHARGE + 0.145)
    end

    if discharge
      [-1.135, 1.135].each do |u|
        cell.box("Metal2", at.(u) - 0.13, XOR2_CHARGE - 0.145, at.(u) + 0.13, cell.phase_y(charge) + 0.1)
        cell.via2_stack(at.(u), cell.phase_y(charge), m2: :x)
      end
      xor2_inner_precharge(cell, at, charge)
      cell.phase_line(charge)
    else
      # SABL pre-charge gates take CLK from the footer's drop, over the PMOS row
      [[-1.135, XOR2_CHARGE], [1.135, XOR2_CHARGE], [3.43, XOR2_GATE_ROW]].each do |u, y|
        cell.wire("Metal2", [at.(u), y], [at.(u), XOR2_VP_LANE])
      end
      cell.wire("Metal2", [at.(-1.135), XOR2_VP_LANE], [at.(3.43), XOR2_VP_LANE])
    end

    # discharge gates N1, N4 and P1
    if discharge
      [5, 8].each { |k| cell.gate_to(:n, k, XOR2_STACK_ROW) }
      [-1.135, 1.135].each do |u|
        left, right = xor2_outward(at.(u), u)
        xor2_phase_stack(cell, at.(u), XOR2_STACK_ROW, left, right, 0.14)
      end
      header = [[1, -3.57], [12, 3.57]].select { |k, _| cell.gate_drawn?(:p, k) }
      header.each do |k, u|
        cell.gate_to(:p, k, XOR2_STACK_ROW)
        if u < 0
          xor2_leaning_stack(cell, at, XOR2_STACK_ROW)
        else
          xor2_phase_stack(cell, at.(u), XOR2_STACK_ROW, at.(u) - 0.13, at.(u) + 0.13, 0.175)
        end
      end
      cell.phase_line("DISCHARGE")

      # VP over the PMOS row, out to P1's nodes where P1 is drawn
      cell.box("Metal1", at.(-0.335), p_activ[0], at.(0.335), p_activ[1])
      taps = [0.0] + header.map { |_, u| u - 0.255 * (u <=> 0) }
      if taps.size > 1
        taps.each { |u| cell.via1_stack(at.(u), XOR2_VP_LANE, m1: :y, m2: :x) }
        cell.wire("Metal2", [at.(taps.min), XOR2_VP_LANE], [at.(taps.max), XOR2_VP_LANE])
      end
    end
  end

end
