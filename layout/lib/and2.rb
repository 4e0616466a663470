# encoding: UTF-8
# ============================================================================
# and2.rb    TDPL and SABL dual-rail AND2 floorplan
# ============================================================================

require_relative 'hedgerail'

module Hedgerail

  # --------------------------------------------------------------------------
  # Rows
  # --------------------------------------------------------------------------
  # The inverter's sense amplifier, header and outputs, with the network
  # placed as mirror pairs about the middle column: N6 and N5 on A_N and A,
  # N11 and N10 on B_N and B, and a footer finger on each side. The only
  # nets that do not mirror are XS, which needs a jump over M on the left,
  # and M, which P10 reaches from the right. An unused node on each side
  # leaves a free column for those two. P10 stands between breaks of its
  # own, because beside the wider P5 its poly end would pass 0.04 um from
  # P5's diffusion.

  AND2_NMOS = "Y_N N8 VSS N7 F N11 XS | VSS | M N6 XS N2 X N1 VSS N4 Z N3 ZS N5 M | VSS | M N10 F N7 VSS N9 Y"
  AND2_PMOS = "Y_N P8 VDD P8 Y_N P8 VDD | VDD | VDD | VDD P3 X P2 VP P1 VDD P1 VP P4 Z P5 VDD | M P10 VDD | VDD P9 Y P9 VDD P9 Y"

  AND2_TDPL = { drop: [],                rename: {} }
  AND2_SABL = { drop: %w[P1 N1 N4 P10], rename: { "VP" => "VDD" } }

  # left half, counted along the rows
  AND2_NODE = { n: { "Y_N" => 0, "F" => 2, "XS" => [3, 6], "SPARE" => 4, "M" => 5, "X" => 7 },
                p: { "Y_N" => [0, 2], "X" => 7, "VP" => 8 } }
  AND2_GATE = { n: { "N8" => 0, "N7" => 1, "N11" => 2, "N6" => 3, "N2" => 4, "N1" => 5 },
                p: { "P8" => [0, 1, 2], "P3" => 3, "P2" => 4, "P10" => 9 } }

  AND2_MIRROR = { "A_N" => "A", "B_N" => "B", "Y_N" => "Y" }
  AND2_TRACK  = { "A_N" => 5, "B_N" => 6, "Y_N" => 8 }  # pin tracks, counted out from the middle

  # --------------------------------------------------------------------------
  # Heights
  # --------------------------------------------------------------------------
  # Gate contacts stand on the template's channel tracks T1 and T4, as in
  # the inverter. Three Metal2 runs cross the NMOS row. F runs over the VSS
  # rail, since its risers stand outside the others, M runs below the sense
  # vias and XS above M on the left only.

  AND2_CROSS_Y     = { tdpl: [1.73, 2.095], sabl: [1.83, 2.195] }
  AND2_FOOT_RUN_Y  = 0.215
  AND2_FOOT_Y      = 0.545
  AND2_MIDDLE_Y    = 0.625
  AND2_JUMP_LOW_Y  = 0.9
  AND2_JUMP_Y      = 1.08
  AND2_SENSE_Y     = 1.15
  AND2_INPUT_Y     = 1.41
  AND2_OUTPUT_Y    = 1.89
  AND2_DISCHARGE_Y = 2.445
  AND2_LINK_Y      = 2.6
  AND2_CLOCK_Y     = 3.465

  # DISCHARGE Metal1 over Z, half height
  AND2_DISCHARGE_HALF = 0.09

  # --------------------------------------------------------------------------
  # Offsets
  # --------------------------------------------------------------------------
  # Contacts and vias that stand off their column, in um. The output and
  # pre-charge contacts stand just outward of P3, the A_N contact over M so
  # that its pad clears the XS via, and the XS and M vias off their straps
  # so that their Metal2 clears the pins and the X sense riser.

  AND2_OUTPUT_SHIFT = 0.185    # from P3
  AND2_INPUT_SHIFT  = 0.165    # from N6
  AND2_JUMP_SHIFT   = [0.12, 0.10]    # from the unused node and from XS beside N2
  AND2_MIDDLE_SHIFT = 0.08     # from M

  # Index of the column or gate of a row standing at x
  def self.and2_index(cell, kind, items, x)
    row  = cell.device_row(kind)
    list = items == :gate ? row.gates : row.columns
    list.index { |item| (item[:x] - x).abs < 1e-6 } or
      raise BuildError, "#{cell.name}: no #{kind} #{items} at x = #{x.round(3)}"
  end

  def self.and2(cell, discharge)
    style = discharge ? AND2_TDPL : AND2_SABL
    evaluate, charge = cell.clock_nets(discharge)
    x_cross, z_cross = AND2_CROSS_Y[discharge ? :tdpl : :sabl]
    gate_y,  charge_y = cell.channel_y(0), cell.channel_y(3)

    via      = cell.template["devices.via"]
    landing  = via / 2.0 + cell.template["devices.m1_via_endcap"]
    side     = via / 2.0 + cell.template["devices.m1_via_enclosure"]
    pad      = cell.template["devices.contact"] / 2.0 + cell.template["devices.poly_contact_enclosure"]
    reach    = cell.template["devices.length"] / 2.0
    strap    = cell.template["devices.contact"] / 2.0
    m2_half  = cell.template["pins.width"] / 2.0
    m2_space = cell.template["devices.m2_space"]
    m2_area  = cell.template["devices.m2_min_area"]
    m1_area  = cell.template["devices.m1_min_area"]
    m1_space = cell.template["devices.m1_space"]
    patch    = cell.snap(m1_area / (2 * side))
    nmos     = cell.template["devices.nmos_activ"]
    pmos_low = cell.template["devices.pmos_activ"][0]
    pmos_via = cell.template["devices.pmos_via_y"]
    middle   = cell.width / 2.0
    centre   = (cell.track_count - 1) / 2
    pin_span = cell.snap(m2_area / (2 * m2_half)) + 0.05

    cell.frame
    cell.row(:n, AND2_NMOS, **style)
    cell.row(:p, AND2_PMOS, **style)

    [false, true].each do |right|
      at      = ->(x) { right ? cell.width - x : x }
      column  = ->(kind, index) { at.(cell.column(kind, index)) }
      gate_x  = ->(kind, index) { at.(cell.gate(kind, index)) }
      gate    = ->(kind, index) { right ? and2_index(cell, kind, :gate, gate_x.(kind, index)) : index }
      net     = ->(name) { right ? AND2_MIRROR[name] : name }
      outward = right ? 1 : -1
      k_out   = ->(name) { centre + outward * AND2_TRACK[name] }

      # ----------------------------------------------------------------------
      # Sense node
      # ----------------------------------------------------------------------
      # As in the inverter, except that the outputs stand further out, so
      # the output gates take their contact on a poly bar that reaches in
      # to P3.

      sense   = column.(:n, AND2_NODE[:n]["X"])
      upper   = column.(:p, AND2_NODE[:p]["X"])
      cross   = at.(cell.width - cell.gate(:n, AND2_GATE[:n]["N2"]))
      cross_y = right ? z_cross : x_cross
      output  = cell.snap(gate_x.(:p, AND2_GATE[:p]["P3"]) + outward * AND2_OUTPUT_SHIFT)

      cell.via1_stack(sense, AND2_SENSE_Y, m1: :y, m2: :y)
      cell.wire("Metal2", [sense, AND2_SENSE_Y], [sense, z_cross + landing - m2_half])
      cell.via1_stack(sense, cross_y, m1: :x, m2: :y)
      cell.wire("Metal1", [sense, cross_y], [cross, cross_y])
      cell.poly_contact(cross, cross_y, :x)

      cell.node_via(:p, right ? and2_index(cell, :p, :column, upper) : AND2_NODE[:p]["X"], pmos_via)
      cell.wire("Metal2", [upper, pmos_via], [upper, AND2_OUTPUT_Y])
      cell.wire("Metal2", [output, AND2_OUTPUT_Y], [sense, AND2_OUTPUT_Y])
      cell.via1_stack(output, AND2_OUTPUT_Y, m1: :x, m2: :x)
      cell.poly_contact(output, AND2_OUTPUT_Y, :x)
      cell.box("Metal1", output - patch / 2.0, AND2_OUTPUT_Y - side,
                         output + patch / 2.0, AND2_OUTPUT_Y + side)

      fingers = AND2_GATE[:p]["P8"].map { |index| gate.(:p, index) }
      cell.gate_through(gate.(:n, AND2_GATE[:n]["N8"]), fingers[1])
      [fingers.first, fingers.last].each { |index| cell.gate_to(:p, index, AND2_OUTPUT_Y) }
      cell.poly_bar(cell.gate(:p, fingers.first), output, AND2_OUTPUT_Y)

      # cross-coupled pair
      cell.gate_through(gate.(:n, AND2_GATE[:n]["N2"]), gate.(:p, AND2_GATE[:p]["P2"]))

      # ----------------------------------------------------------------------
      # Output
      # ----------------------------------------------------------------------

      lower = column.(:n, AND2_NODE[:n]["Y_N"])
      ends  = AND2_NODE[:p]["Y_N"].map { |index| column.(:p, index) }
      ends.each { |x| cell.wire("Metal1", [x, pmos_low], [x, charge_y]) }
      cell.wire("Metal1", [lower, nmos[1]], [lower, charge_y])
      cell.wire("Metal1", [ends.first, charge_y], [ends.last, charge_y], width: 2 * side)

      k    = k_out.("Y_N")
      span = cell.snap(m2_area / (4 * m2_half))
      cell.via1_stack(cell.track_x(k), charge_y, m1: :x, m2: :y)
      cell.pin_m2_span(net.("Y_N"), k, charge_y + span, charge_y - span)

      # ----------------------------------------------------------------------
      # Inputs
      # ----------------------------------------------------------------------
      # A_N takes its contact over M and runs out above the XS jump, B_N
      # takes its own at the gate, and both pins stand outside the network.

      input = cell.snap(gate_x.(:n, AND2_GATE[:n]["N6"]) + outward * AND2_INPUT_SHIFT)
      k     = k_out.("A_N")
      cell.gate_to(:n, gate.(:n, AND2_GATE[:n]["N6"]), AND2_INPUT_Y)
      cell.poly_contact(input, AND2_INPUT_Y, :x)
      cell.wire("Metal1", [input, AND2_INPUT_Y], [cell.track_x(k), AND2_INPUT_Y])
      cell.via1_stack(cell.track_x(k), AND2_INPUT_Y, m1: :x, m2: :y)
      cell.pin_m2_span(net.("A_N"), k, AND2_INPUT_Y - landing + pin_span, AND2_INPUT_Y - landing)

      input = gate_x.(:n, AND2_GATE[:n]["N11"])
      k     = k_out.("B_N")
      cell.gate_to(:n, gate.(:n, AND2_GATE[:n]["N11"]), AND2_INPUT_Y)
      cell.poly_contact(input, AND2_INPUT_Y, :y)
      cell.via1_stack(cell.track_x(k), AND2_INPUT_Y, m1: :y, m2: :y)
      cell.box("Metal1", input, AND2_INPUT_Y - side, cell.track_x(k), AND2_INPUT_Y + side)
      outer = cell.track_x(k) + outward * side
      inner = input - outward * strap
      cell.box("Metal1", outer, AND2_INPUT_Y - landing,
                         inner, AND2_INPUT_Y - landing + cell.snap(m1_area / (inner - outer).abs))
      cell.pin_m2_span(net.("B_N"), k, AND2_INPUT_Y - landing + pin_span, AND2_INPUT_Y - landing)

      # ----------------------------------------------------------------------
      # Footer
      # ----------------------------------------------------------------------

      footer = gate_x.(:n, AND2_GATE[:n]["N7"])
      phase  = cell.phase_y(evaluate)
      drop   = gate_y - phase + 2 * landing
      cell.gate_to(:n, gate.(:n, AND2_GATE[:n]["N7"]), gate_y)
      cell.poly_contact(footer, gate_y, :y)
      cell.via1_stack(footer, gate_y, m1: :x, m2: :y)
      cell.phase_drop(footer, gate_y, evaluate)
      cell.box("Metal1", footer - outward * landing, gate_y - side,
                         footer + outward * (patch - landing), gate_y + side)
      cell.box("Metal2", footer - outward * m2_half, phase - landing,
                         footer + outward * (cell.snap(m2_area / drop) - m2_half), gate_y + landing)

      foot = column.(:n, AND2_NODE[:n]["F"])
      cell.via1_stack(foot, AND2_FOOT_Y, m1: :y, m2: :y)
      cell.wire("Metal2", [foot, AND2_FOOT_Y], [foot, AND2_FOOT_RUN_Y])

      # ----------------------------------------------------------------------
      # Pre-charge
      # ----------------------------------------------------------------------
      # P3 takes its contact beside the output contact, and on the right P10
      # shares it with P5.

      precharge = gate.(:p, AND2_GATE[:p]["P3"])
      contact   = cell.snap(gate_x.(:p, AND2_GATE[:p]["P3"]) + outward * AND2_OUTPUT_SHIFT)
      partner   = AND2_GATE[:p]["P10"]
      cell.gate_to(:p, precharge, charge_y)
      cell.poly_bar(cell.gate(:p, precharge), contact, charge_y)
      if right && cell.gate_drawn?(:p, partner)
        cell.gate_to(:p, partner, charge_y)
        cell.poly_bar(cell.gate(:p, precharge), cell.gate(:p, partner), charge_y)
      end
      cell.poly_contact(contact, charge_y, :x)
      cell.via1_stack(contact, charge_y, m1: :x, m2: :y)
      cell.box("Metal1", contact + outward * landing, charge_y - side,
                         contact - outward * (patch - landing), charge_y + side)
      if charge == evaluate
        cell.wire("Metal2", [contact, charge_y], [contact, AND2_CLOCK_Y])
      else
        cell.phase_drop(contact, charge_y, charge)
        cell.box("Metal2", contact - m2_half, charge_y - landing,
                           contact + m2_half, charge_y - landing + m2_area / (2 * m2_half))
      end
    end

    # ------------------------------------------------------------------------
    # Network
    # ------------------------------------------------------------------------
    # XS beside N11 joins XS beside N2 in Metal1 to a via over the unused
    # node, then in Metal2 over M, well above the VSS rail and the F run.
    # M joins its right-hand pair through the other unused node, where P10
    # drops to it.

    bottom = nmos[0]
    spare  = cell.column(:n, AND2_NODE[:n]["SPARE"])
    outer, inner = AND2_NODE[:n]["XS"].map { |index| cell.column(:n, index) }
    jump_from = spare + AND2_JUMP_SHIFT[0]
    jump_to   = inner + AND2_JUMP_SHIFT[1]
    cell.box("Metal1", outer - strap, AND2_JUMP_LOW_Y - strap, jump_from, AND2_JUMP_LOW_Y + strap)
    cell.via1_stack(jump_from, AND2_JUMP_LOW_Y, m1: :y, m2: :y)
    cell.wire("Metal2", [jump_from, AND2_JUMP_LOW_Y], [jump_from, AND2_JUMP_Y], [jump_to, AND2_JUMP_Y])
    cell.via1_stack(jump_to, AND2_JUMP_Y, m1: :y, m2: :y)

    # M's right-hand pair stands where M and XS beside N11 stand on the left
    last_node = cell.device_row(:n).columns.size - 1
    left_m    = cell.column(:n, AND2_NODE[:n]["M"]) + AND2_MIDDLE_SHIFT
    pair      = [AND2_NODE[:n]["M"], AND2_NODE[:n]["XS"].first].map { |index| cell.column(:n, last_node - index) }
    link      = cell.width - jump_from
    cell.box("Metal1", pair.min - strap, bottom, pair.max + strap, bottom + 2 * strap)
    cell.via1_stack(left_m, AND2_MIDDLE_Y, m1: :y, m2: :x)
    cell.via1_stack(link, AND2_MIDDLE_Y, m1: :y, m2: :x)
    cell.wire("Metal2", [left_m, AND2_MIDDLE_Y], [link, AND2_MIDDLE_Y])

    # ZS takes a copy of the XS jump, cut short of the P10 drop, and a
    # Metal1 foot toward the VSS rail, so that it meets the substrate and
    # the rail over about as much metal as XS does.
    precharge = AND2_GATE[:p]["P10"]
    copy      = cell.width - jump_to
    copy_end  = cell.gate_drawn?(:p, precharge) ? link - 2 * m2_half - m2_space : link
    cell.via1_stack(copy, AND2_JUMP_Y, m1: :y, m2: :y)
    cell.wire("Metal2", [copy, AND2_JUMP_Y], [copy_end, AND2_JUMP_Y])

    image = cell.width - inner
    wide  = cell.template["devices.gate_pitch"] - strap - m1_space
    floor = cell.template["rails.width"] / 2.0 + m1_space
    cell.box("Metal1", image - wide, floor, image + wide, floor + 2 * strap)

    # P10 drain, over the right-hand unused node
    if cell.gate_drawn?(:p, precharge)
      drain = cell.gate(:p, precharge) - cell.template["devices.gate_pitch"] / 2.0
      cell.wire("Metal2", [link, AND2_MIDDLE_Y], [link, AND2_LINK_Y])
      cell.via1_stack(link, AND2_LINK_Y, m1: :y, m2: :y)
      cell.box("Metal1", link, AND2_LINK_Y - strap, drain + strap, pmos_low + strap)
    end

    # footer
    foot = cell.column(:n, AND2_NODE[:n]["F"])
    cell.wire("Metal2", [foot, AND2_FOOT_RUN_Y], [cell.width - foot, AND2_FOOT_RUN_Y])

    # ------------------------------------------------------------------------
    # Shared nets
    # ------------------------------------------------------------------------

    # header, kept while P1 is left out
    unless style[:rename]["VP"]
      headers = [AND2_NODE[:p]["VP"], and2_index(cell, :p, :column, cell.width - cell.column(:p, AND2_NODE[:p]["VP"]))]
      headers.each { |index| cell.node_via(:p, index, pmos_via, m2: :x) }
      cell.wire("Metal2", [cell.column(:p, headers.first), pmos_via], [cell.column(:p, headers.last), pmos_via])
    end

    # The SABL clock joins P3 and P5 over the PMOS row, and its drop to the
    # clock line lands along x to clear the M run below.
    if charge == evaluate
      contact = cell.snap(cell.gate(:p, AND2_GATE[:p]["P3"]) - AND2_OUTPUT_SHIFT)
      cell.wire("Metal2", [contact, AND2_CLOCK_Y], [cell.width - contact, AND2_CLOCK_Y])
      cell.wire("Metal2", [middle, AND2_CLOCK_Y], [middle, cell.phase_y(charge)])
      cell.via2_stack(middle, cell.phase_y(charge), m2: :x)
    end

    # DISCHARGE as in the inverter, with the Metal1 under its via kept
    # narrow to clear the X and Z sense vias.
    pulldown = [AND2_GATE[:n]["N1"], and2_index(cell, :n, :gate, cell.width - cell.gate(:n, AND2_GATE[:n]["N1"]))]
    if pulldown.all? { |index| cell.gate_drawn?(:n, index) }
      x1, x2  = pulldown.map { |index| cell.gate(:n, index) }
      header  = pulldown.all? { |index| cell.gate_drawn?(:p, index) }
      between = (x_cross + z_cross) / 2.0
      straps  = { gate_y => [side, patch / 2.0] }
      straps[AND2_DISCHARGE_Y] = [AND2_DISCHARGE_HALF, (x2 - x1) / 2.0] if header

      pulldown.each { |index| cell.gate_through(index, index) } if header
      straps.each do |y, (half_height, half_width)|
        cell.box("GatPoly", x1 - reach, y - pad, x2 + reach, y + pad)
        cell.cut(middle, y)
        cell.box("Metal1", middle - half_width, y - half_height, middle + half_width, y + half_height)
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
