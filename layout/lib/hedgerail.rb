# encoding: UTF-8
# ============================================================================
# hedgerail.rb    drawing library for hedgerail slice cells
# ============================================================================

require 'yaml'

module Hedgerail

  ROOT     = File.expand_path("../..", __dir__)
  TEMPLATE = File.join(ROOT, "layout", "slice_template.yaml")

  # PCell layers that carry no mask data; dropped after flattening
  DEVICE_MARKERS = [[5, 2], [8, 2], [40, 0], [51, 0], [63, 0]]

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
  # Cell
  # --------------------------------------------------------------------------

  class Cell

    attr_reader   :name, :layout, :top, :template, :width, :height, :sites
    attr_accessor :origin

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
      @devices = []
      @origin  = 0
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

    # Pin track k, counted from the track that origin names
    def track_x(k)
      @template["pins.track_x0"] + (k + @origin) * @template["pins.track_pitch"]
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
    # Devices
    # ------------------------------------------------------------------------

    # A row of single-finger PCell transistors, one gate per odd track. Two
    # neighbours one gate pitch apart share the node between them, which is
    # filled with Activ; each keeps its own contact column. A device named in
    # widths is narrower than the band and stands on the band's lower edge.
    def row(kind, gates, widths = {})
      band    = @template[kind == :n ? "devices.nmos_activ" : "devices.pmos_activ"]
      full    = (band[1] - band[0]).round(3)
      devices = Hash.new { |cache, width| cache[width] = pcell(kind, width) }
      half    = devices[full].bbox.center.x * @layout.dbu

      tracks = gates.keys.sort
      tracks.each do |k|
        x = track_x(k) - half
        device = devices[widths.fetch(k, full)]
        @top.insert(RBA::CellInstArray.new(device.cell_index, RBA::Trans.new(nm(x), nm(band[0]))))
        @devices << [kind, k, gates[k]]
      end

      tracks.each_cons(2) do |left, right|
        next unless right - left == 2
        top = band[0] + [widths.fetch(left, full), widths.fetch(right, full)].min
        box("Activ", track_x(left) + half, band[0], track_x(right) - half, top)
      end
    end

    def pcell(kind, width)
      name   = kind == :n ? "nmos" : "pmos"
      params = { "w" => "#{width}u", "l" => "#{@template["devices.length"]}u", "ng" => "1" }
      device = begin
        @layout.create_cell(name, "SG13_dev", params)
      rescue RuntimeError => error
        raise BuildError, "PCell SG13_dev.#{name} failed: #{error.message.lines.first.strip}"
      end
      if device.nil? || device.bbox.empty?
        raise BuildError, "PCell SG13_dev.#{name} #{params} came out empty"
      end
      device
    end

    # Gate poly joined across the channel, for a column with one gate net
    def poly_through(k)
      half = @template["devices.length"] / 2.0
      endcap = @template["devices.poly_endcap"]
      low  = @template["devices.nmos_activ"][1] + endcap
      high = @template["devices.pmos_activ"][0] - endcap
      box("GatPoly", track_x(k) - half, low, track_x(k) + half, high)
    end

    # Gate poly stretched from a row to a channel track
    def poly_to(kind, k, y)
      half = @template["devices.length"] / 2.0
      endcap = @template["devices.poly_endcap"]
      edge = kind == :n ? @template["devices.nmos_activ"][1] + endcap : @template["devices.pmos_activ"][0] - endcap
      box("GatPoly", track_x(k) - half, edge, track_x(k) + half, y)
    end

    # Poly contact with its Metal1 pad
    def poly_contact(k, y)
      x = track_x(k)
      contact = @template["devices.contact"]
      pad     = contact / 2.0 + @template["devices.poly_contact_enclosure"]
      box("GatPoly", x - pad, y - pad, x + pad, y + pad)
      box("Cont", x - contact / 2.0, y - contact / 2.0, x + contact / 2.0, y + contact / 2.0)
      m1_pad(x, y)
    end

    def m1_pad(x, y)
      contact = @template["devices.contact"]
      endcap  = @template["devices.m1_contact_endcap"]
      box("Metal1", x - contact / 2.0 - endcap, y - contact / 2.0, x + contact / 2.0 + endcap, y + contact / 2.0)
    end

    # ------------------------------------------------------------------------
    # Nodes and wires
    # ------------------------------------------------------------------------

    # Metal1 across both contact columns of the node on track k
    def node_bridge(k, y)
      x = track_x(k)
      reach = @template["devices.node_reach"]
      via   = @template["devices.via"]
      half  = via / 2.0 + @template["devices.m1_via_enclosure"]
      box("Metal1", x - reach, y - half, x + reach, y + half)
    end

    # Via1 at the centre of the node on track k
    def node_via(k, y)
      node_bridge(k, y)
      via1(track_x(k), y)
    end

    # Node on track k tied to the rail of its row
    def node_to_rail(kind, k)
      x = track_x(k)
      reach = @template["devices.node_reach"]
      if kind == :n
        box("Metal1", x - reach, @template["rails.vss_y"], x + reach, @template["devices.nmos_activ"][1])
      else
        box("Metal1", x - reach, @template["devices.pmos_activ"][0], x + reach, @template["rails.vdd_y"])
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

    # Via1 with a Metal1 landing that stretches along x. A landing that
    # stands alone grows towards side (-1 or +1) to the kit's least area.
    def via1_pad(k, y, side = 0)
      x = track_x(k)
      via    = @template["devices.via"]
      endcap = @template["devices.m1_via_endcap"]
      margin = @template["devices.m1_via_enclosure"]
      height = via + 2 * margin
      reach  = via / 2.0 + endcap
      left = right = reach
      if side != 0
        grown = snap(@template["devices.m1_min_area"] / height - reach)
        side < 0 ? left = grown : right = grown
      end
      box("Metal1", x - left, y - height / 2.0, x + right, y + height / 2.0)
      via1(x, y)
    end

    # Metal1 wire along a channel track between two tracks
    def m1_run(k1, k2, y)
      contact = @template["devices.contact"]
      endcap  = @template["devices.m1_contact_endcap"]
      x1 = track_x([k1, k2].min) - contact / 2.0 - endcap
      x2 = track_x([k1, k2].max) + contact / 2.0 + endcap
      box("Metal1", x1, y - contact / 2.0, x2, y + contact / 2.0)
    end

    # Vertical Metal2 on track k covering the vias at y1 and y2. A short
    # stub widens to the kit's least Metal2 area.
    def m2_column(k, y1, y2)
      x = track_x(k)
      reach = @template["devices.via"] / 2.0 + @template["devices.m2_via_endcap"]
      low, high = [y1, y2].minmax
      low  -= reach
      high += reach
      width = [@template["pins.width"], snap(@template["devices.m2_min_area"] / (high - low), 2)].max
      box("Metal2", x - width / 2.0, low, x + width / 2.0, high)
      [x - width / 2.0, low, x + width / 2.0, high]
    end

    # Round up to the grid, or to steps of twice the grid for centred shapes
    def snap(value, steps = 1)
      grid = @template["grid"] * steps
      (value / grid - 1e-6).ceil * grid
    end

    # Horizontal Metal2 at y covering the vias on tracks k1 and k2
    def m2_run(k1, k2, y)
      half  = @template["pins.width"] / 2.0
      reach = @template["devices.via"] / 2.0 + @template["devices.m2_via_endcap"]
      left, right = [k1, k2].minmax
      box("Metal2", track_x(left) - reach, y - half, track_x(right) + reach, y + half)
    end

    # Metal2 and Via2 from the via landing on track k to a phase line
    def phase_drop(k, pad_y, phase)
      m2_column(k, pad_y, phase_y(phase))
      via2(track_x(k), phase_y(phase))
    end

    # ------------------------------------------------------------------------
    # Pins and labels
    # ------------------------------------------------------------------------

    def pin_m2(net, k, y1, y2)
      x1, low, x2, high = m2_column(k, y1, y2)
      box("Metal2_pin", x1, low, x2, high)
      text("Metal2_lbl", net, track_x(k), (low + high) / 2.0)
    end

    # Input pin from the row's lower clearance, or from y_bottom, up to
    # y_top, which stays clear of the next Metal2 above it on the same track
    def pin_m2_span(net, k, y_top, y_bottom = nil)
      half = @template["pins.width"] / 2.0
      low  = y_bottom || @template["pins.row_clearance"]
      x = track_x(k)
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

    # Cross-coupling, sense-node columns and output pins of a gate block of
    # the given number of tracks. X is taken from tracks 1 and last - 5 and
    # Z from tracks 5 and last - 1, on the channel tracks x_y and z_y.
    def sense_amplifier(tracks, x_y, z_y, x_label, z_label)
      last     = tracks - 1
      nmos_via = @template["devices.nmos_via_y"]
      pmos_via = @template["devices.pmos_via_y"]

      [1, last - 5].each { |k| poly_contact(k, x_y) }
      [5, last - 1].each { |k| poly_contact(k, z_y) }
      m1_run(1, last - 5, x_y)
      m1_run(5, last - 1, z_y)
      label_m1("X", track_x(x_label), x_y)
      label_m1("Z", track_x(z_label), z_y)

      { 4 => x_y, last - 4 => z_y }.each do |k, y|
        [nmos_via, pmos_via].each { |row_y| node_via(k, row_y) }
        via1_pad(k, y)
        m2_column(k, nmos_via, pmos_via)
      end

      { 0 => "Y_N", last => "Y" }.each do |k, net|
        [nmos_via, pmos_via].each { |row_y| node_via(k, row_y) }
        pin_m2(net, k, nmos_via, pmos_via)
      end
    end

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------

    def write(path)
      @top.each_child_cell do |index|
        DEVICE_MARKERS.each do |number, datatype|
          marker = @layout.find_layer(number, datatype)
          @layout.cell(index).shapes(marker).clear if marker
        end
      end
      @top.flatten(true)
      @layout.cleanup

      if @top.bbox.empty? || @devices.empty?
        raise BuildError, "the cell came out empty"
      end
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
