# encoding: UTF-8
# ============================================================================
# inverter.rb    TDPL and SABL dual-rail inverter floorplan
# ============================================================================

require_relative 'hedgerail'

module Hedgerail

  # --------------------------------------------------------------------------
  # Rows
  # --------------------------------------------------------------------------
  # The cell is its own mirror image about the middle column, X and its
  # devices on the left and Z on the right. NMOS gate i lies under PMOS
  # gate i + 1, so N1 and N4, N2 and N3, and N8 and N9 share their poly
  # with the PMOS gate above.

  INVERTER_NMOS = "Y_N N8 VSS N7 F N5 XS N2 X N1 VSS N4 Z N3 ZS N6 F N7 VSS N9 Y"
  INVERTER_PMOS = "Y_N P8 VDD P8 Y_N P8 VDD P3 X P2 VP P1 VDD P1 VP P4 Z P5 VDD P9 Y P9 VDD P9 Y"

  INVERTER_TDPL = { drop: [],            rename: {} }
  INVERTER_SABL = { drop: %w[P1 N1 N4], rename: { "VP" => "VDD" } }

  # left half, counted along the rows
  INVERTER_NODE = { n: { "Y_N" => [0],    "F"   => 2, "X" => 4 },
                    p: { "Y_N" => [0, 2], "VDD" => 3, "X" => 4, "VP" => 5 } }
  INVERTER_GATE = { n: { "N8" => 0, "N7" => 1, "N5" => 2, "N2" => 3, "N1" => 4 },
                    p: { "P8" => [0, 1, 2], "P3" => 3, "P2" => 4, "P1" => 5 } }

  INVERTER_MIRROR = { "A" => "A_N", "Y_N" => "Y" }
  INVERTER_TRACK  = { "A" => 2, "Y_N" => 5 }  # pin tracks, counted out from the middle

  # --------------------------------------------------------------------------
  # Heights
  # --------------------------------------------------------------------------
  # Gate contacts stand on the template's channel tracks T1 (NMOS) and T4
  # (PMOS). X crosses the middle below Z. A via landing on one and a poly
  # pad on the other need 0.365 between the two, and the SABL pair sits
  # higher, since it has no DISCHARGE contact underneath.

  INVERTER_CROSS_Y     = { tdpl: [1.73, 2.095], sabl: [1.83, 2.195] }
  INVERTER_FOOT_Y      = 0.53
  INVERTER_SENSE_Y     = 0.985
  INVERTER_OUTPUT_Y    = 1.89
  INVERTER_DISCHARGE_Y = 2.445
  INVERTER_CLOCK_Y     = 3.465

  # DISCHARGE Metal1 over Z, half height
  INVERTER_DISCHARGE_HALF = 0.09

  def self.inverter(cell, discharge)
    style = discharge ? INVERTER_TDPL : INVERTER_SABL
    evaluate, charge = cell.clock_nets(discharge)
    x_cross, z_cross = INVERTER_CROSS_Y[discharge ? :tdpl : :sabl]
    gate_y,  charge_y = cell.channel_y(0), cell.channel_y(3)

    via      = cell.template["devices.via"]
    landing  = via / 2.0 + cell.template["devices.m1_via_endcap"]
    side     = via / 2.0 + cell.template["devices.m1_via_enclosure"]
    pad      = cell.template["devices.contact"] / 2.0 + cell.template["devices.poly_contact_enclosure"]
    reach    = cell.template["devices.length"] / 2.0
    m2_half  = cell.template["pins.width"] / 2.0
    m2_space = cell.template["devices.m2_space"]
    m2_area  = cell.template["devices.m2_min_area"]
    patch    = cell.snap(cell.template["devices.m1_min_area"] / (2 * side))
    nmos_top = cell.template["devices.nmos_activ"][1]
    pmos_low = cell.template["devices.pmos_activ"][0]
    pmos_via = cell.template["devices.pmos_via_y"]
    middle   = cell.width / 2.0
    centre   = (cell.track_count - 1) / 2

    cell.frame
    cell.row(:n, INVERTER_NMOS, **style)
    cell.row(:p, INVERTER_PMOS, **style)
    last_node = { n: cell.device_row(:n).columns.size - 1, p: cell.device_row(:p).columns.size - 1 }
    last_gate = { n: cell.device_row(:n).gates.size - 1,   p: cell.device_row(:p).gates.size - 1 }

    [false, true].each do |right|
      node    = ->(kind, index) { right ? last_node[kind] - index : index }
      gate    = ->(kind, index) { right ? last_gate[kind] - index : index }
      net     = ->(name) { right ? INVERTER_MIRROR[name] : name }
      outward = right ? 1 : -1

      # ----------------------------------------------------------------------
      # Sense node
      # ----------------------------------------------------------------------
      # The NMOS node of X and the PMOS node of P2 and P3 stand one column
      # apart, with Z's gate between them, so X climbs in Metal2 and takes
      # Metal1 only to the gates it drives.

      sense   = cell.column(:n, node.(:n, INVERTER_NODE[:n]["X"]))
      upper   = cell.column(:p, node.(:p, INVERTER_NODE[:p]["X"]))
      output  = cell.gate(:p, gate.(:p, INVERTER_GATE[:p]["P8"].last))
      cross   = cell.gate(:n, gate.(:n, last_gate[:n] - INVERTER_GATE[:n]["N2"]))
      cross_y = right ? z_cross : x_cross

      # NMOS node to the far gates of N3 and P4
      cell.node_via(:n, node.(:n, INVERTER_NODE[:n]["X"]), INVERTER_SENSE_Y)
      cell.wire("Metal2", [sense, INVERTER_SENSE_Y], [sense, z_cross + landing - m2_half])
      cell.via1_stack(sense, cross_y, m1: :x, m2: :y)
      cell.wire("Metal1", [sense, cross_y], [cross, cross_y])
      cell.poly_contact(cross, cross_y, :x)

      # PMOS node and output gates
      cell.node_via(:p, node.(:p, INVERTER_NODE[:p]["X"]), pmos_via)
      cell.wire("Metal2", [upper, pmos_via], [upper, INVERTER_OUTPUT_Y])
      cell.wire("Metal2", [output, INVERTER_OUTPUT_Y], [sense, INVERTER_OUTPUT_Y])
      cell.via1_stack(output, INVERTER_OUTPUT_Y, m1: :x, m2: :x)
      cell.poly_contact(output, INVERTER_OUTPUT_Y, :x)
      cell.box("Metal1", output - patch / 2.0, INVERTER_OUTPUT_Y - side,
                         output + patch / 2.0, INVERTER_OUTPUT_Y + side)

      fingers = INVERTER_GATE[:p]["P8"].map { |index| gate.(:p, index) }
      cell.gate_through(gate.(:n, INVERTER_GATE[:n]["N8"]), fingers[1])
      [fingers.first, fingers.last].each { |index| cell.gate_to(:p, index, INVERTER_OUTPUT_Y) }
      cell.poly_bar(cell.gate(:p, fingers.first), output, INVERTER_OUTPUT_Y)

      # cross-coupled pair
      cell.gate_through(gate.(:n, INVERTER_GATE[:n]["N2"]), gate.(:p, INVERTER_GATE[:p]["P2"]))

      # ----------------------------------------------------------------------
      # Output
      # ----------------------------------------------------------------------

      lower = INVERTER_NODE[:n]["Y_N"].map { |index| cell.column(:n, node.(:n, index)) }
      ends  = INVERTER_NODE[:p]["Y_N"].map { |index| cell.column(:p, node.(:p, index)) }
      ends.each  { |x| cell.wire("Metal1", [x, pmos_low], [x, charge_y]) }
      lower.each { |x| cell.wire("Metal1", [x, nmos_top], [x, charge_y]) }
      cell.wire("Metal1", [ends.first, charge_y], [ends.last, charge_y], width: 2 * side)

      k    = centre + outward * INVERTER_TRACK["Y_N"]
      span = cell.snap(m2_area / (4 * m2_half))
      cell.via1_stack(cell.track_x(k), charge_y, m1: :x, m2: :y)
      cell.pin_m2_span(net.("Y_N"), k, charge_y + span, charge_y - span)

      # ----------------------------------------------------------------------
      # Input and footer
      # ----------------------------------------------------------------------

      input = cell.gate(:n, gate.(:n, INVERTER_GATE[:n]["N5"]))
      k     = centre + outward * INVERTER_TRACK["A"]
      cell.gate_to(:n, gate.(:n, INVERTER_GATE[:n]["N5"]), gate_y)
      cell.poly_contact(input, gate_y, :x)
      cell.wire("Metal1", [input, gate_y], [cell.track_x(k), gate_y])
      cell.via1_stack(cell.track_x(k), gate_y, m1: :x, m2: :y)
      cell.pin_m2_span(net.("A"), k, INVERTER_OUTPUT_Y - m2_half - m2_space,
                                     INVERTER_FOOT_Y + m2_half + m2_space)

      footer = cell.gate(:n, gate.(:n, INVERTER_GATE[:n]["N7"]))
      phase  = cell.phase_y(evaluate)
      drop   = gate_y - phase + 2 * landing
      cell.gate_to(:n, gate.(:n, INVERTER_GATE[:n]["N7"]), gate_y)
      cell.poly_contact(footer, gate_y, :x)
      cell.via1_stack(footer, gate_y, m1: :x, m2: :y)
      cell.phase_drop(footer, gate_y, evaluate)
      cell.box("Metal1", footer - outward * landing, gate_y - side,
                         footer + outward * (patch - landing), gate_y + side)
      cell.box("Metal2", footer - outward * m2_half, phase - landing,
                         footer + outward * (cell.snap(m2_area / drop) - m2_half), gate_y + landing)

      cell.via1_stack(cell.column(:n, node.(:n, INVERTER_NODE[:n]["F"])), INVERTER_FOOT_Y, m1: :x, m2: :x)

      # ----------------------------------------------------------------------
      # Pre-charge
      # ----------------------------------------------------------------------

      precharge = cell.gate(:p, gate.(:p, INVERTER_GATE[:p]["P3"]))
      supply    = cell.column(:p, node.(:p, INVERTER_NODE[:p]["VDD"]))
      cell.gate_to(:p, gate.(:p, INVERTER_GATE[:p]["P3"]), charge_y)
      cell.poly_contact(precharge, charge_y, :x)
      cell.wire("Metal1", [precharge, charge_y], [supply, charge_y])
      cell.via1_stack(supply, charge_y, m1: :x, m2: :y)
      if charge == evaluate
        cell.wire("Metal2", [supply, charge_y], [supply, INVERTER_CLOCK_Y])
      else
        cell.phase_drop(supply, charge_y, charge)
        cell.box("Metal2", supply - m2_half, charge_y - landing,
                           supply + m2_half, charge_y - landing + m2_area / (2 * m2_half))
      end
    end

    # ------------------------------------------------------------------------
    # Shared nets
    # ------------------------------------------------------------------------

    # footer
    foot = INVERTER_NODE[:n]["F"]
    cell.wire("Metal2", [cell.column(:n, foot), INVERTER_FOOT_Y],
                        [cell.column(:n, last_node[:n] - foot), INVERTER_FOOT_Y])

    # header, kept while P1 is left out
    unless style[:rename]["VP"]
      header = INVERTER_NODE[:p]["VP"]
      [header, last_node[:p] - header].each { |index| cell.node_via(:p, index, pmos_via, m2: :x) }
      cell.wire("Metal2", [cell.column(:p, header), pmos_via],
                          [cell.column(:p, last_node[:p] - header), pmos_via])
    end

    # The SABL clock joins P3 and P5 over the PMOS row, because a Metal1
    # run under it would pass Z only.
    if charge == evaluate
      supply = cell.column(:p, INVERTER_NODE[:p]["VDD"])
      cell.wire("Metal2", [supply, INVERTER_CLOCK_Y], [cell.width - supply, INVERTER_CLOCK_Y])
      cell.phase_drop(middle, INVERTER_CLOCK_Y, charge)
    end

    # DISCHARGE takes a contact under X and, while P1 is drawn, one over Z,
    # and its Metal2 reaches as far past Z as it starts below X.
    pulldown = [INVERTER_GATE[:n]["N1"], last_gate[:n] - INVERTER_GATE[:n]["N1"]]
    if pulldown.all? { |index| cell.gate_drawn?(:n, index) }
      x1, x2  = pulldown.map { |index| cell.gate(:n, index) }
      header  = pulldown.all? { |index| cell.gate_drawn?(:p, index + 1) }
      between = (x_cross + z_cross) / 2.0
      straps  = { gate_y => side }
      straps[INVERTER_DISCHARGE_Y] = INVERTER_DISCHARGE_HALF if header

      pulldown.each { |index| cell.gate_through(index, index + 1) } if header
      straps.each do |y, strap|
        cell.box("GatPoly", x1 - reach, y - pad, x2 + reach, y + pad)
        cell.cut(middle, y)
        cell.box("Metal1", x1, y - strap, x2, y + strap)
      end
      cell.via1_stack(middle, gate_y, m1: :x, m2: :y)
      cell.phase_drop(middle, gate_y, "DISCHARGE")
      cell.wire("Metal2", [middle, gate_y], [middle, 2 * between - gate_y + landing - m2_half])
    end

    # ------------------------------------------------------------------------
    # Phase lines
    # ------------------------------------------------------------------------

    cell.phase_line(evaluate)
    cell.phase_line(charge) unless charge == evaluate
    cell.phase_line("DISCHARGE") if discharge
  end

end
