# ============================================================================
# slice.drc    slice template rules for hedgerail cells
# ============================================================================

require 'json'
require 'yaml'

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# A manifest lists many cells for one KLayout process, each row with its own
# input, report, template, kind and topcell. Without one the deck checks the
# single cell given by the same names as -rd values.

if $manifest
  raise 'slice.drc: no status file given (-rd status=FILE)' unless $status

  begin
    jobs = JSON.parse(File.read($manifest))
  rescue StandardError => error
    raise "slice.drc: manifest #{$manifest} unreadable: #{error.message}"
  end
  unless jobs.is_a?(Array) && jobs.all?(Hash)
    raise "slice.drc: manifest #{$manifest} is not a list of rows"
  end
else
  raise 'slice.drc: no input GDS given (-rd input=FILE)'       unless $input
  raise 'slice.drc: no report file given (-rd report=FILE)'    unless $report
  raise 'slice.drc: no template given (-rd template=FILE)'     unless $template

  jobs = [{ 'input' => $input, 'report' => $report, 'template' => $template,
            'kind' => $kind, 'topcell' => $topcell }]
end

def setting(table, *keys)
  keys.reduce(table) do |node, key|
    raise "slice.drc: template lacks #{keys.join('.')}" unless node.is_a?(Hash) && node.key?(key)
    node[key]
  end
end

def field(job, key)
  value = job[key]
  raise "slice.drc: manifest row lacks #{key}" unless value.is_a?(String) && !value.empty?
  value
end

def read_template(path)
  raise "slice.drc: template #{path} not found" unless File.file?(path)

  begin
    template = YAML.safe_load(File.read(path))
  rescue StandardError => error
    raise "slice.drc: template #{path} unreadable: #{error.message}"
  end
  raise "slice.drc: template #{path} is not a mapping" unless template.is_a?(Hash)
  template
end

templates = {}

flat
verbose(false)

# ----------------------------------------------------------------------------
# Cell check
# ----------------------------------------------------------------------------

check_cell = lambda do |job|
  input         = field(job, 'input')
  report_path   = field(job, 'report')
  template_path = field(job, 'template')
  raise "slice.drc: input GDS #{input} not found" unless File.file?(input)

  template = templates[template_path] ||= read_template(template_path)

  cell_name = job['topcell'] || File.basename(input).sub(/\.gds\z/i, '')

  checked_layout = RBA::Layout.new
  begin
    checked_layout.read(input)
  rescue StandardError => error
    raise "slice.drc: #{input} is not a readable GDS: #{error.message}"
  end
  top_cell = checked_layout.cell(cell_name)
  raise "slice.drc: #{input} has no cell #{cell_name}" unless top_cell
  raise "slice.drc: #{cell_name} in #{input} is not a top cell" unless top_cell.is_top?

  kind = job['kind'] || (cell_name =~ /\Ahr_(tdpl|sabl)_/ ? 'slice' : 'row')
  raise "slice.drc: kind #{kind} is neither slice nor row" unless %w[slice row].include?(kind)

  # --------------------------------------------------------------------------
  # Template values
  # --------------------------------------------------------------------------

  dbu = checked_layout.dbu
  to_dbu = lambda do |value|
    raise "slice.drc: template value #{value.inspect} is not a number" unless value.is_a?(Numeric)
    (value / dbu).round
  end

  site_width      = to_dbu.call(setting(template, 'site', 'width'))
  bit_pitch       = to_dbu.call(setting(template, 'slice', 'bit_pitch'))
  bit_pitch_sites = setting(template, 'slice', 'bit_pitch_sites')
  cell_height     = to_dbu.call(setting(template, 'slice', 'height'))
  edge_strip      = to_dbu.call(setting(template, 'slice', 'edge_strip'))

  rail_layer      = setting(template, 'rails', 'layer')
  rail_width      = to_dbu.call(setting(template, 'rails', 'width'))
  rail_y          = { 'VSS' => to_dbu.call(setting(template, 'rails', 'vss_y')),
                      'VDD' => to_dbu.call(setting(template, 'rails', 'vdd_y')) }

  tie_vss_activ   = setting(template, 'ties', 'vss_activ').map(&to_dbu)
  tie_vdd_activ   = setting(template, 'ties', 'vdd_activ').map(&to_dbu)
  tie_vss_psd     = setting(template, 'ties', 'vss_psd').map(&to_dbu)
  tie_overhang    = to_dbu.call(setting(template, 'ties', 'psd_overhang'))

  nwell_y         = setting(template, 'nwell', 'y').map(&to_dbu)
  nwell_overhang  = to_dbu.call(setting(template, 'nwell', 'overhang'))
  psd_y           = setting(template, 'psd', 'y').map(&to_dbu)
  psd_overhang    = to_dbu.call(setting(template, 'psd', 'overhang'))

  pin_layer       = setting(template, 'pins', 'layer')
  pin_width       = to_dbu.call(setting(template, 'pins', 'width'))
  pin_x0          = to_dbu.call(setting(template, 'pins', 'track_x0'))
  pin_pitch       = to_dbu.call(setting(template, 'pins', 'track_pitch'))

  phase_layer     = setting(template, 'phase', 'layer')
  phase_width     = to_dbu.call(setting(template, 'phase', 'width'))
  phase_y0        = to_dbu.call(setting(template, 'phase', 'track_y0'))
  phase_pitch     = to_dbu.call(setting(template, 'phase', 'track_pitch'))
  phase_inset     = to_dbu.call(setting(template, 'phase', 'end_inset'))
  phase_tracks    = setting(template, 'phase', 'tracks')
  clock_name      = setting(template, 'phase', 'sabl_clock', 'name')
  clock_track     = setting(template, 'phase', 'sabl_clock', 'track')

  layer_table     = setting(template, 'layers')

  unless bit_pitch == bit_pitch_sites * site_width
    raise 'slice.drc: template bit_pitch is not bit_pitch_sites site widths'
  end

  unless phase_tracks.key?(clock_track)
    raise "slice.drc: template sabl_clock track #{clock_track} is no phase track"
  end

  width_pitch = kind == 'slice' ? bit_pitch : site_width

  # A SABL twin has one clock, drawn on the EVAL track under its own name
  sabl        = cell_name.start_with?('hr_sabl_')
  line_tracks = sabl ? { clock_name => phase_tracks.fetch(clock_track) } : phase_tracks
  um = ->(value) { (value * dbu).round(6) }

  # --------------------------------------------------------------------------
  # Rule table
  # --------------------------------------------------------------------------
  # Every limit comes from the template, and each message quotes the values
  # its rule checks against.

  span   = ->(pair) { pair.map(&um).join('..') }
  tracks = line_tracks.map { |name, track| "#{name} k=#{track}" }.join(', ')
  others = phase_tracks.keys.reject { |name| name == clock_track }.join(' or ')

  rules = {
    'SL.a' => 'one prBoundary rectangle with its lower left corner at the origin',
    'SL.b' => "cell width is a multiple of #{um.(width_pitch)} um (#{kind} cell)",
    'SL.c' => "cell height is #{um.(cell_height)} um",
    'SL.d' => "VSS and VDD rails are #{rail_layer} #{um.(rail_width)} um wide on y = " \
              "#{um.(rail_y['VSS'])} and #{um.(rail_y['VDD'])} um across the full width",
    'SL.e' => "rails carry a #{rail_layer} pin copy and their own label, #{rail_layer} pin " \
              'shapes are rails only, and no other label sits on a rail',
    'SL.f' => "tie Activ strips span y #{span.(tie_vss_activ)} and #{span.(tie_vdd_activ)} um " \
              'across the full width',
    'SL.g' => "VSS tie pSD spans y #{span.(tie_vss_psd)} um and overhangs each side " \
              "by #{um.(tie_overhang)} um",
    'SL.h' => "NWell spans y #{span.(nwell_y)} um and overhangs each side by " \
              "#{um.(nwell_overhang)} um, with no other NWell in the edge strip",
    'SL.i' => "pSD spans y #{span.(psd_y)} um and overhangs each side by " \
              "#{um.(psd_overhang)} um, with no other pSD in the edge strip",
    'SL.j' => "#{pin_layer} pins are centred on x = #{um.(pin_x0)} + #{um.(pin_pitch)} k um",
    'SL.k' => "#{pin_layer} pins are rectangles #{um.(pin_width)} um wide",
    'SL.l' => "#{pin_layer} pins keep off the first and last track, #{um.(pin_x0)} um from a side",
    'SL.m' => "each #{pin_layer} pin is its own #{pin_layer} rectangle with a label inside, " \
              "and every #{pin_layer} label sits on a pin",
    'SL.n' => "phase lines are #{phase_layer} #{um.(phase_width)} um wide on y = " \
              "#{um.(phase_y0)} + #{um.(phase_pitch)} k um (#{tracks}) from " \
              "#{um.(phase_inset)} um inside each side",
    'SL.o' => "#{phase_layer} stays #{um.(phase_inset)} um inside each side",
    'SL.p' => "phase lines carry a #{phase_layer} pin copy and their own label, #{phase_layer} " \
              'pin shapes are phase lines only, and no other label sits on a phase track',
    'SL.q' => "hr_sabl_* cells carry #{clock_name} on the #{clock_track} track, no #{others} line " \
              "and no #{phase_tracks.keys.join(', ')} label",
    'SL.r' => "the #{um.(edge_strip)} um edge strip holds only rails, ties, NWell, pSD " \
              'and phase lines'
  }

  # --------------------------------------------------------------------------
  # Source and helpers
  # --------------------------------------------------------------------------

  source(input, cell_name)

  # Give report the cell name. KLayout 0.30.8 otherwise keeps the first
  # source's cell as the top cell of every later report and files flat markers
  # under it. Each report call writes the report before it, and the engine
  # writes the last one when the script ends.
  report("hedgerail slice rules of #{cell_name}", report_path, cell_name)

  write_rule = lambda do |marker, id|
    marker.output(id, "#{id}: #{rules.fetch(id)}")
  end

  region_of = lambda do |*boxes|
    layer = polygon_layer
    boxes.each { |box| layer.insert(box) }
    layer
  end

  drawn = ->(name) { polygons(*setting(layer_table, name)) }
  texts = ->(name) { labels(*setting(layer_table, name)) }

  # --------------------------------------------------------------------------
  # SL.a to SL.c  boundary, width, height
  # --------------------------------------------------------------------------

  boundary        = drawn.('prBoundary')
  boundary_shapes = boundary.data.each.to_a
  boundary_single = boundary_shapes.size == 1 && boundary_shapes[0].is_box?
  boundary_box    = boundary_single ? boundary_shapes[0].bbox : nil

  # Without a boundary at the origin no other rule has a frame to work in, so
  # the run reports SL.a alone and the cell fails on it.
  boundary_usable = boundary_box && boundary_box.left == 0 && boundary_box.bottom == 0
  boundary_marker = boundary_shapes.empty? ? extent : boundary
  write_rule.(boundary_usable ? polygon_layer : boundary_marker, 'SL.a')

  if boundary_usable
    width  = boundary_box.width
    height = boundary_box.height

    write_rule.(width > 0 && width % width_pitch == 0 ? polygon_layer : boundary, 'SL.b')
    write_rule.(height == cell_height ? polygon_layer : boundary, 'SL.c')

    # ------------------------------------------------------------------------
    # Frames
    # ------------------------------------------------------------------------

    frame = top_cell.bbox
    frame_bottom = [frame.bottom, 0].min - 1
    frame_top    = [frame.top, height].max + 1
    frame_left   = [frame.left, 0].min - 1
    frame_right  = [frame.right, width].max + 1

    box = ->(left, bottom, right, top) { RBA::Box.new(left, bottom, right, top) }

    edge_zone = region_of.(box.(frame_left, frame_bottom, edge_strip, frame_top),
                           box.(width - edge_strip, frame_bottom, frame_right, frame_top))

    # ------------------------------------------------------------------------
    # SL.d, SL.e  rails
    # ------------------------------------------------------------------------

    rail_metal = drawn.(rail_layer)
    rail_bands = rail_y.to_h do |name, y|
      [name, region_of.(box.(0, y - rail_width / 2, width, y + rail_width - rail_width / 2))]
    end
    rails = rail_bands.values.reduce(:+)

    rail_short  = rails - rail_metal
    rail_excess = ((rail_metal & edge_zone) - rails).interacting(rails)
    write_rule.(rail_short + rail_excess, 'SL.d')

    rail_pins       = drawn.("#{rail_layer}_pin")
    rail_labels     = texts.("#{rail_layer}_lbl")
    rail_pin_errors = (rails - rail_pins) + (rail_pins - rails)
    rail_bands.each do |name, band|
      named = rail_labels.texts(name)
      rail_pin_errors += named.not_interacting(band).extents
      rail_pin_errors += band.not_interacting(named)
      rail_pin_errors += rail_labels.texts_not(name).interacting(band).extents
    end
    write_rule.(rail_pin_errors, 'SL.e')

    # ------------------------------------------------------------------------
    # SL.f, SL.g  tie strips
    # ------------------------------------------------------------------------

    activ = drawn.('Activ')
    ties  = region_of.(box.(0, tie_vss_activ[0], width, tie_vss_activ[1]),
                       box.(0, tie_vdd_activ[0], width, tie_vdd_activ[1]))
    write_rule.((ties - activ) + ((activ & edge_zone) - ties).interacting(ties), 'SL.f')

    psd        = drawn.('pSD')
    tie_psd    = region_of.(box.(-tie_overhang, tie_vss_psd[0], width + tie_overhang, tie_vss_psd[1]))
    well_psd   = region_of.(box.(-psd_overhang, psd_y[0], width + psd_overhang, psd_y[1]))
    psd_excess = (psd & edge_zone) - (tie_psd + well_psd)
    write_rule.((tie_psd - psd) + psd_excess.interacting(tie_psd), 'SL.g')

    # ------------------------------------------------------------------------
    # SL.h, SL.i  NWell and pSD edges
    # ------------------------------------------------------------------------

    nwell      = drawn.('NWell')
    well_nwell = region_of.(box.(-nwell_overhang, nwell_y[0], width + nwell_overhang, nwell_y[1]))
    write_rule.((well_nwell - nwell) + ((nwell & edge_zone) - well_nwell), 'SL.h')

    write_rule.((well_psd - psd) + psd_excess.not_interacting(tie_psd), 'SL.i')

    # ------------------------------------------------------------------------
    # SL.j to SL.m  dual-rail pins
    # ------------------------------------------------------------------------

    pin_metal = drawn.(pin_layer)
    pins      = drawn.("#{pin_layer}_pin").merged

    off_track = polygon_layer
    off_width = polygon_layer
    end_track = polygon_layer
    pins.data.each do |pin|
      pin_box = pin.bbox
      centre2 = pin_box.left + pin_box.right
      off_width.insert(pin) unless pin.is_box? && pin_box.width == pin_width
      if (centre2 - 2 * pin_x0) % (2 * pin_pitch) != 0
        off_track.insert(pin)
      elsif centre2 <= 2 * pin_x0 || centre2 >= 2 * (width - pin_x0)
        end_track.insert(pin)
      end
    end
    write_rule.(off_track, 'SL.j')
    write_rule.(off_width, 'SL.k')
    write_rule.(end_track, 'SL.l')

    pin_labels = texts.("#{pin_layer}_lbl")
    pin_errors = (pins - pin_metal) +
                 (pin_metal.merged.interacting(pins) - pins) +
                 pins.not_interacting(pin_labels) +
                 pin_labels.not_interacting(pins).extents
    write_rule.(pin_errors, 'SL.m')

    # ------------------------------------------------------------------------
    # SL.n to SL.q  phase lines
    # ------------------------------------------------------------------------

    phase_metal  = drawn.(phase_layer)
    phase_pins   = drawn.("#{phase_layer}_pin")
    phase_labels = texts.("#{phase_layer}_lbl")

    phase_band = lambda do |track, left, right|
      centre = phase_y0 + phase_pitch * track
      region_of.(box.(left, centre - phase_width / 2, right, centre + phase_width - phase_width / 2))
    end

    phase_lines        = polygon_layer
    phase_label_errors = polygon_layer
    line_tracks.each do |name, track|
      named   = phase_labels.texts(name)
      foreign = phase_labels.texts_not(name).interacting(phase_band.(track, 0, width))
      phase_label_errors += foreign.extents
      next if named.data.count == 0

      line = phase_band.(track, phase_inset, width - phase_inset)
      phase_lines += line
      phase_label_errors += named.not_interacting(line).extents
    end

    inside_inset = region_of.(box.(phase_inset, frame_bottom, width - phase_inset, frame_top))
    phase_excess = ((phase_metal & edge_zone & inside_inset) - phase_lines).interacting(phase_lines)
    write_rule.((phase_lines - phase_metal) + phase_excess, 'SL.n')

    write_rule.(phase_metal - inside_inset, 'SL.o')

    write_rule.((phase_lines - phase_pins) + (phase_pins - phase_lines) + phase_label_errors, 'SL.p')

    twin_errors = polygon_layer
    if sabl
      phase_tracks.each do |name, track|
        twin_errors += phase_labels.texts(name).extents
        next if name == clock_track

        twin_errors += (phase_metal & edge_zone).interacting(phase_band.(track, 0, width))
      end
    end
    write_rule.(twin_errors, 'SL.q')

    # ------------------------------------------------------------------------
    # SL.r  edge strip content
    # ------------------------------------------------------------------------

    edge_errors = ((rail_metal & edge_zone) - rails).not_interacting(rails) +
                  ((activ & edge_zone) - ties).not_interacting(ties) +
                  ((drawn.('Cont') & edge_zone) - ties) +
                  ((phase_metal & edge_zone) - phase_lines).not_interacting(phase_lines)
    ['GatPoly', 'Via1', 'Via2', pin_layer, "#{pin_layer}_pin"].each do |name|
      edge_errors += drawn.(name) & edge_zone
    end

    known_layers = layer_table.values.map { |layer, datatype| [layer, datatype] }
    checked_layout.layer_infos.each do |info|
      next if known_layers.include?([info.layer, info.datatype])

      edge_errors += polygons(info.layer, info.datatype) & edge_zone
    end
    write_rule.(edge_errors, 'SL.r')
  end

  [cell_name, rules.keys]
end

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# With a manifest, a row that cannot be checked goes to the status file as
# that row's error and the deck carries on with the next row. Without one the
# error stops the deck.

status = $status && File.open($status, 'w')
status&.sync = true

jobs.each_with_index do |job, row|
  begin
    cell_name, rule_ids = check_cell.(job)
    line = { 'row' => row, 'cell' => cell_name, 'rules' => rule_ids }
  rescue StandardError => error
    raise unless $manifest

    line = { 'row' => row, 'error' => error.message }
  end
  status&.puts(JSON.generate(line))
end

status&.close
