# encoding: UTF-8
# ============================================================================
# figure.rb    PNG picture of one built cell
# ============================================================================

gds = $gds or raise "figure: give -rd gds=FILE"
png = $png or raise "figure: give -rd png=FILE"
raise "figure: #{gds} not found" unless File.exist?(gds)

properties = File.join(ENV["KLAYOUT_PATH"].to_s, "sg13g2.lyp")
shown = ["1/0", "5/0", "6/0", "8/0", "19/0", "10/0", "29/0", "30/0", "31/0", "14/0", "189/4"]
hollow = ["31/0", "14/0"]
metal2 = "10/0"

view = RBA::LayoutView.new
view.load_layout(gds, true)
view.load_layer_props(properties) if File.exist?(properties)
view.max_hier
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

iterator = view.begin_layers
until iterator.at_end?
  node = iterator.current
  source = "#{node.source_layer}/#{node.source_datatype}"
  node.visible = shown.include?(source)
  node.dither_pattern = 1 if hollow.include?(source)
  if source == metal2
    node.fill_color  = 0x2060ff
    node.frame_color = 0x2060ff
  end
  view.set_layer_properties(iterator, node)
  iterator.next
end

view.zoom_fit
view.save_image(png, 2400, 760)
puts "figure: #{png}"
