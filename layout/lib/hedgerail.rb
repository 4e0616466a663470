# encoding: UTF-8
# ============================================================================
# hedgerail.rb    drawing library for hedgerail slice cells
# ============================================================================

require 'yaml'

module Hedgerail

  ROOT     = File.expand_path("../..", __dir__)
  TEMPLATE = File.join(ROOT, "layout", "slice_template.yaml")

  class BuildError < StandardError; end

  # --------------------------------------------------------------------------
  # Template
  # --------------------------------------------------------------------------

  class Template
    def initialize(path = TEMPLATE)
      raise BuildError, "slice template #{path} not found" unless File.exist?(path)
      @data = YAML.load_file(path)
      @path = path
    end

    def [](key)
      key.split(".").inject(@data) do |node, part|
        unless node.is_a?(Hash) && node.has_key?(part)
          raise BuildError, "slice template #{@path}: missing key #{key}"
        end
        node[part]
      end
    end
  end

  # --------------------------------------------------------------------------
  # Schematic
  # --------------------------------------------------------------------------
  # The cell's own SPICE schematic names each device's nets, width and
  # fingers, so a floorplan line lists device names only.

  Device = Struct.new(:name, :kind, :drain, :gate, :source, :width, :fingers)

  class Schematic
    attr_reader :devices

    def initialize(path, cell_name)
      raise BuildError, "#{cell_name}: schematic #{path} not found" unless File.exist?(path)
      @cell_name = cell_name
      @devices = {}
      File.readlines(path, chomp: true).each do |line|
        next unless line =~ /\AX(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_(nmos|pmos)\s+(.*)\z/
        name, drain, gate, source, type, parameters = $1, $2, $3, $4, $5, $6
        width   = parameters[/\bw=([0-9.]+)u/, 1]
        fingers = parameters[/\bng=(\d+)/, 1] || "1"
        raise BuildError, "#{cell_name}: device X#{name} has no width" unless width
        @devices[name] = Device.new(name, type == "nmos" ? :n : :p, drain, gate, source,
                                    width.to_f / fingers.to_i, fingers.to_i)
      end
      raise BuildError, "#{cell_name}: schematic #{path} holds no sg13_lv devices" if @devices.empty?
    end

    def fetch(name)
      @devices.fetch(name) { raise BuildError, "#{@cell_name}: no device X#{name} in the schematic" }
    end

    # Every device drawn with as many fingers as the schematic gives it
    def check_placed(placed)
      counts = Hash.new(0)
      placed.each { |device| counts[device.name] += 1 }
      @devices.each_value do |device|
        next if counts[device.name] == device.fingers
        raise BuildError, "#{@cell_name}: device X#{device.name} has #{device.fingers} finger(s) " \
                          "in the schematic and #{counts[device.name]} in the floorplan"
      end
    end
  end

  # --------------------------------------------------------------------------
  # Device row
  # --------------------------------------------------------------------------
  # Columns are diffusion nodes and gates are fingers, both counted from the
  # left along the floorplan line, so that a twin without some devices keeps
  # the same indices. Contacted nodes sit half the contacted gate pitch from
  # their gates, bare nodes half the poly pitch.

  class DeviceRow
    attr_reader :columns, :gates

    def initialize(cell, kind, words, drop, rename)
      @cell     = cell
      @kind     = kind
      @template = cell.template
      @band     = @template[kind == :n ? "devices.nmos_activ" : "devices.pmos_activ"]
      @columns  = []
      @gates    = []
      @items    = []

      words.each do |word|
        expect_node = @items.empty? || @items.last[0] != :column
        if word == "|"
          raise BuildError, "#{cell.name}: a break in the #{kind} row must follow a node" if expect_node
          @items << [:break]
        elsif expect_node
          contacted = !(word.start_with?("(") && word.end_with?(")"))
          net = contacted ? word : word[1..-2]
          @items << [:column, @columns.size]
          @columns << { net: rename.fetch(net, net), contacted: contacted }
        else
          drawn  = !drop.include?(word)
          device = drawn ? cell.schematic.fetch(word) : nil
          @items << [:gate, @gates.size]
          @gates << { device: word, net: device&.gate, drawn: drawn, spec: device }
        end
      end
      if @items.empty? || @items.last[0] != :column
        raise BuildError, "#{cell.name}: the #{kind} row must end on a node"
      end

      check_nets
    end

    # Each drawn device joins the two nodes beside it
    def check_nets
      each_drawn_gate do |gate, left, right|
        device = gate[:spec]
        if device.kind != @kind
          raise BuildError, "#{@cell.name}: device X#{device.name} stands in the #{@kind} row"
        end
        nets = [device.drain, device.source]
        [left, right].each do |node|
          next if nets.include?(node[:net])
          raise BuildError, "#{@cell.name}: node #{node[:net]} cannot be shared by X#{device.name}, " \
                            "whose diffusion nets are #{nets.join(' and ')}"
        end
        if [left[:net], right[:net]].sort != nets.sort
          raise BuildError, "#{@cell.name}: node #{left[:net]} stands on both sides of X#{device.name}"
        end
      end
    end

    def each_drawn_gate
      @items.each_with_index do |(type, index), position|
        next unless type == :gate && @gates[index][:drawn]
        yield @gates[index], @columns[@items[position - 1][1]], @columns[@items[position + 1][1]]
      end
    end

    def drawn_devices
      @gates.select { |gate| gate[:drawn] }.map { |gate| gate[:spec] }
    end

    # X of every column and gate
    def place(at)
      pitch = @template["devices.gate_pitch"]
      bare  = (@template["devices.length"] + @template["devices.poly_space"]) / 2.0
      step  = ->(column) { column[:contacted] ? pitch / 2.0 : bare }
      x = 0.0
      last_column = nil
      after_break = false
      @items.each do |type, index|
        case type
        when :break
          after_break = true
        when :column
          column = @columns[index]
          x += after_break ? pitch : step.(column) if last_column
          column[:x] = x
          last_column = column
          after_break = false
        when :gate
          x += step.(last_column)
          @gates[index][:x] = x
        end
      end

      shift = at || @cell.snap((@cell.width - @columns.last[:x]) / 2.0)
      @columns.each { |column| column[:x] = (column[:x] + shift).round(4) }
      @gates.each { |gate| gate[:x] = (gate[:x] + shift).round(4) }
    end

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw
      bottom    = @band[0]
      enclosure = @template["devices.activ_contact_enclosure"]
      contact   = @template["devices.contact"]
      endcap    = @template["devices.poly_endcap"]
      half      = @template["devices.length"] / 2.0
      reach     = contact / 2.0 + enclosure
      neighbours = Hash.new { |table, key| table[key] = [] }

      each_drawn_gate do |gate, left, right|
        width = gate[:spec].width
        x1 = left[:x]  - (left[:contacted]  ? reach : 0)
        x2 = right[:x] + (right[:contacted] ? reach : 0)
        @cell.box("Activ", x1, bottom, x2, bottom + width)
        gate[:bottom] = bottom - endcap
        gate[:top]    = bottom + width + endcap
        @cell.box("GatPoly", gate[:x] - half, gate[:bottom], gate[:x] + half, gate[:top])
        neighbours[left.object_id]  << width
        neighbours[right.object_id] << width
      end

      @columns.each do |column|
        widths = neighbours[column.object_id]
        column[:used] = !widths.empty?
        next unless column[:used]
        unless column[:contacted]
          next if widths.size == 2
          raise BuildError, "#{@cell.name}: bare node #{column[:net]} ends the #{@kind} row"
        end
        # A narrow gate beside a wider node would end its poly closer to
        # that node's Activ than the kit allows
        if widths.uniq.size > 1
          raise BuildError, "#{@cell.name}: node #{column[:net]} of the #{@kind} row joins devices of " \
                            "unequal width"
        end
        contacts(column, bottom + enclosure, bottom + widths.min - enclosure, widths.max)
      end
    end

    # Contacts stacked in the narrower neighbour's Activ, under a strap
    def contacts(column, low, high, widest)
      contact = @template["devices.contact"]
      space   = @template["devices.contact_space"]
      count   = ((high - low + space) / (contact + space) + 1e-6).floor
      if count < 1
        raise BuildError, "#{@cell.name}: node #{column[:net]} is too narrow for a contact"
      end
      stack  = count * contact + (count - 1) * space
      first  = (low + high - stack) / 2.0 + contact / 2.0
      count.times { |k| @cell.cut(column[:x], first + k * (contact + space)) }

      endcap = @template["devices.m1_contact_endcap"]
      strap  = [widest, @cell.snap(@template["devices.m1_min_area"] / contact)].max
      low_y  = [@band[0], first - contact / 2.0 - endcap].min
      high_y = [@band[0] + strap, first + (count - 1) * (contact + space) + contact / 2.0 + endcap].max
      if column[:net] == "VSS" && @kind == :n
        low_y = @template["rails.vss_y"]
      elsif column[:net] == "VDD" && @kind == :p
        high_y = @template["rails.vdd_y"]
      end
      @cell.box("Metal1", column[:x] - contact / 2.0, low_y, column[:x] + contact / 2.0, high_y)
      column[:strap] = [low_y, high_y]
    end
  end

  # --------------------------------------------------------------------------
  # Cell
  # --------------------------------------------------------------------------

  class Cell

    attr_reader :name, :layout, :top, :template, :width, :height, :sites, :schematic

    def initialize(name, sites = nil)
      @name     = name
      @template = Template.new($template || TEMPLATE)
      @sites    = sites || @template["slice.bit_pitch_sites"]
      @layout   = RBA::Layout.new
      @layout.dbu = 0.001
      @layout.technology_name = "sg13g2"
      @top    = @layout.create_cell(name)
      @site   = @template["site.width"]
      @width  = (@sites * @site).round(3)
      @height = @template["slice.height"]
      @devices   = []
      @rows      = {}
      @schematic = Schematic.new($schematic || File.join(ROOT, "cells", name, "#{name}.spice"), name)
    end

    # Units and layers

    def nm(value)
      (value * 1000.0).round
    end

    def layer(name)
      number, datatype = @template["layers.#{name}"]
      @layout.layer(number, datatype)
    end

    def box(layer_name, x1, y1, x2, y2)
      x1, x2 = [x1, x2].minmax
      y1, y2 = [y1, y2].minmax
      @top.shapes(layer(layer_name)).insert(RBA::Box.new(nm(x1), nm(y1), nm(x2), nm(y2)))
    end

    def text(layer_name, string, x, y)
      @top.shapes(layer(layer_name)).insert(RBA::Text.new(string, RBA::Trans.new(nm(x), nm(y))))
    end

    # Tracks

    # Pin track k, counted from the cell's left side
    def track_x(k)
      @template["pins.track_x0"] + k * @template["pins.track_pitch"]
    end

    def track_count
      ((@width - 2 * @template["pins.track_x0"]) / @template["pins.track_pitch"]).round + 1
    end

    # A SABL twin's clock runs on the track of the phase it takes
    def phase_track(net)
      net == @template["phase.sabl_clock.name"] ? @template["phase.sabl_clock.track"] : net
    end

    def phase_y(net)
      @template["phase.track_y0"] + @template["phase.tracks.#{phase_track(net)}"] * @template["phase.track_pitch"]
    end

    def channel_y(index)
      @template["devices.channel_tracks"][index]
    end

    # ------------------------------------------------------------------------
    # Frame: boundary, rails, ties, wells, implants
    # ------------------------------------------------------------------------

    def frame
      box("prBoundary", 0, 0, @width, @height)

      half = @template["rails.width"] / 2.0
      { "VSS" => @template["rails.vss_y"], "VDD" => @template["rails.vdd_y"] }.each do |net, y|
        box("Metal1", 0, y - half, @width, y + half)
        box("Metal1_pin", 0, y - half, @width, y + half)
        text("Metal1_lbl", net, @width / 2.0, y)
      end

      vss_activ = @template["ties.vss_activ"]
      vdd_activ = @template["ties.vdd_activ"]
      box("Activ", 0, vss_activ[0], @width, vss_activ[1])
      box("Activ", 0, vdd_activ[0], @width, vdd_activ[1])

      contact = @template["devices.contact"]
      pitch   = @template["ties.contact_pitch"]
      count   = ((@width - @template["ties.contact_x0"]) / pitch).ceil
      count.times do |k|
        x = @template["ties.contact_x0"] + k * pitch
        [vss_activ, vdd_activ].each do |strip|
          y = (strip[0] + strip[1]) / 2.0
          box("Cont", x - contact / 2.0, y - contact / 2.0, x + contact / 2.0, y + contact / 2.0)
        end
      end

      overhang = @template["ties.psd_overhang"]
      vss_psd  = @template["ties.vss_psd"]
      box("pSD", -overhang, vss_psd[0], @width + overhang, vss_psd[1])

      nwell = @template["nwell.y"]
      well_overhang = @template["nwell.overhang"]
      box("NWell", -well_overhang, nwell[0], @width + well_overhang, nwell[1])

      psd = @template["psd.y"]
      psd_overhang = @template["psd.overhang"]
      box("pSD", -psd_overhang, psd[0], @width + psd_overhang, psd[1])
    end

    # ------------------------------------------------------------------------
    # Device rows
    # ------------------------------------------------------------------------

    # A device row from a floorplan line such as "Y_N N8 VSS N7 F N5 (XS) N2 X".
    # Words alternate between diffusion nodes and schematic devices, named
    # without their leading X; a node in brackets carries no contact, and "|"
    # breaks the diffusion. Devices in drop are left out and break the row
    # where they stood, and rename maps a node to the net it becomes. The row
    # is centred on the cell unless at gives the x of its first node.
    def row(kind, line, drop: [], rename: {}, at: nil)
      words = line.split
      layout_row = DeviceRow.new(self, kind, words, drop, rename)
      layout_row.place(at)
      layout_row.draw
      @rows[kind] = layout_row
      @devices.concat(layout_row.drawn_devices)
    end

    def column(kind, index)
      device_row(kind).columns.fetch(index) { raise BuildError, "#{@name}: no column #{index} in the #{kind} row" }[:x]
    end

    def gate(kind, index)
      device_row(kind).gates.fetch(index) { raise BuildError, "#{@name}: no gate #{index} in the #{kind} row" }[:x]
    end

    def gate_net(kind, index)
      device_row(kind).gates.fetch(index)[:net]
    end

    def gate_drawn?(kind, index)
      device_row(kind).gates.fetch(index)[:drawn]
    end

    def drawn_gate(kind, index)
      gate = device_row(kind).gates.fetch(index) { raise BuildError, "#{@name}: no gate #{index} in the #{kind} row" }
      raise BuildError, "#{@name}: gate #{gate[:device]} of the #{kind} row is not drawn" unless gate[:drawn]
      gate
    end

    def device_row(kind)
      @rows.fetch(kind) { raise BuildError, "#{@name}: no #{kind} row drawn yet" }
    end

    # Gate poly from a row's channel-side end to y
    def gate_to(kind, index, y)
      gate = drawn_gate(kind, index)
      half = @template["devices.length"] / 2.0
      edge = kind == :n ? gate[:top] : gate[:bottom]
      box("GatPoly", gate[:x] - half, edge, gate[:x] + half, y)
    end

    # Gate poly across the channel, for an NMOS and a PMOS gate of one net
    def gate_through(n_index, p_index)
      lower = drawn_gate(:n, n_index)
      upper = drawn_gate(:p, p_index)
      if (lower[:x] - upper[:x]).abs > 1e-6 || lower[:net] != upper[:net]
        raise BuildError, "#{@name}: gates #{lower[:device]} and #{upper[:device]} do not line up on one net"
      end
      half = @template["devices.length"] / 2.0
      box("GatPoly", lower[:x] - half, lower[:top], lower[:x] + half, upper[:bottom])
    end

    # Poly bar joining gate columns at height y
    def poly_bar(x1, x2, y)
      half = @template["devices.length"] / 2.0
      left, right = [x1, x2].minmax
      box("GatPoly", left - half, y - half, right + half, y + half)
    end

    # Poly contact with its Metal1 pad, the pad's endcaps along x or y
    def poly_contact(x, y, along = :x)
      contact = @template["devices.contact"]
      pad     = contact / 2.0 + @template["devices.poly_contact_enclosure"]
      box("GatPoly", x - pad, y - pad, x + pad, y + pad)
      cut(x, y)
      m1_pad(x, y, along)
    end

    def cut(x, y)
      half = @template["devices.contact"] / 2.0
      box("Cont", x - half, y - half, x + half, y + half)
    end

    def m1_pad(x, y, along = :x)
      half   = @template["devices.contact"] / 2.0
      endcap = @template["devices.m1_contact_endcap"]
      if along == :x
        box("Metal1", x - half - endcap, y - half, x + half + endcap, y + half)
      else
        box("Metal1", x - half, y - half - endcap, x + half, y + half + endcap)
      end
    end

    # ------------------------------------------------------------------------
    # Wires and vias
    # ------------------------------------------------------------------------

    # Metal wire of the kit's least width centred on a path of points
    def wire(layer_name, *points, width: nil)
      width ||= layer_name == "Metal1" ? @template["devices.contact"] : @template["pins.width"]
      half = width / 2.0
      points.each_cons(2) do |(x1, y1), (x2, y2)|
        box(layer_name, [x1, x2].min - half, [y1, y2].min - half, [x1, x2].max + half, [y1, y2].max + half)
      end
    end

    def via1(x, y)
      via = @template["devices.via"]
      box("Via1", x - via / 2.0, y - via / 2.0, x + via / 2.0, y + via / 2.0)
    end

    def via2(x, y)
      via = @template["devices.via"]
      box("Via2", x - via / 2.0, y - via / 2.0, x + via / 2.0, y + via / 2.0)
    end

    # Via1 with Metal1 and Metal2 landings, each with its endcaps along x or y
    def via1_stack(x, y, m1: :x, m2: :y)
      via1(x, y)
      landing("Metal1", x, y, m1, @template["devices.m1_via_enclosure"], @template["devices.m1_via_endcap"])
      landing("Metal2", x, y, m2, @template["devices.m2_via_enclosure"], @template["devices.m2_via_endcap"])
    end

    # Via2 with its Metal2 landing, on a phase line
    def via2_stack(x, y, m2: :y)
      via2(x, y)
      landing("Metal2", x, y, m2, @template["devices.m2_via_enclosure"], @template["devices.m2_via_endcap"])
    end

    def landing(layer_name, x, y, along, side, endcap)
      half  = @template["devices.via"] / 2.0
      long  = half + endcap
      short = half + side
      if along == :x
        box(layer_name, x - long, y - short, x + long, y + short)
      else
        box(layer_name, x - short, y - long, x + short, y + long)
      end
    end

    # Via1 on the contact strap of a diffusion node, with a Metal2 landing
    def node_via(kind, index, y, m2: :y)
      column = device_row(kind).columns.fetch(index)
      unless column[:contacted]
        raise BuildError, "#{@name}: node #{column[:net]} of the #{kind} row has no contact for a via"
      end
      via1_stack(column[:x], y, m1: :y, m2: m2)
    end

    # Metal2 and Via2 from a via landing at (x, y) to a phase line
    def phase_drop(x, y, phase)
      line = phase_y(phase)
      wire("Metal2", [x, y], [x, line])
      via2_stack(x, line)
    end

    # Round up to the grid, or to steps of twice the grid for centred shapes
    def snap(value, steps = 1)
      grid = @template["grid"] * steps
      (value / grid - 1e-6).ceil * grid
    end

    # ------------------------------------------------------------------------
    # Pins and labels
    # ------------------------------------------------------------------------

    # Input pin from the row's lower clearance, or from y_bottom, up to
    # y_top, which stays clear of the next Metal2 above it on the same track
    def pin_m2_span(net, k, y_top, y_bottom = nil)
      half = @template["pins.width"] / 2.0
      low  = y_bottom || @template["pins.row_clearance"]
      x = track_x(k)
      if k < 1 || k > track_count - 2
        raise BuildError, "#{@name}: pin #{net} on track #{k}, outside tracks 1 to #{track_count - 2}"
      end
      box("Metal2", x - half, low, x + half, y_top)
      box("Metal2_pin", x - half, low, x + half, y_top)
      text("Metal2_lbl", net, x, (low + y_top) / 2.0)
    end

    def phase_line(net)
      y     = phase_y(net)
      half  = @template["phase.width"] / 2.0
      inset = @template["phase.end_inset"]
      box("Metal3", inset, y - half, @width - inset, y + half)
      box("Metal3_pin", inset, y - half, @width - inset, y + half)
      text("Metal3_lbl", net, @width / 2.0, y)
    end

    def label_m1(net, x, y)
      text("Metal1_lbl", net, x, y)
    end

    # Evaluation and pre-charge phase nets of a gate. The SABL twin takes one
    # clock on its footer and pre-charge gates.
    def clock_nets(discharge)
      evaluate = discharge ? "EVAL" : @template["phase.sabl_clock.name"]
      [evaluate, discharge ? "CHARGE_N" : evaluate]
    end

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------

    def write(path)
      @layout.cleanup

      if @top.bbox.empty? || @devices.empty?
        raise BuildError, "the cell came out empty"
      end
      @schematic.check_placed(@devices)
      %w[Activ GatPoly Cont Metal1].each do |name|
        if @top.shapes(layer(name)).is_empty?
          raise BuildError, "no #{name} shapes, a PCell reported an error"
        end
      end

      require 'fileutils'
      FileUtils.mkdir_p(File.dirname(path))
      @layout.write(path)
      puts "#{@name}: #{@devices.size} devices, #{'%.2f' % @width} x #{'%.2f' % @height} um, #{path}"
    end
  end

  # --------------------------------------------------------------------------
  # Entry
  # --------------------------------------------------------------------------

  def self.build(name)
    out = $out || File.join(ROOT, "build", "gds", "#{name}.gds")
    yield out
  rescue BuildError => error
    $stderr.puts "layout: #{name}: #{error.message}"
    exit 1
  end

end
