# encoding: UTF-8
# ============================================================================
# unequal_widths.rb    a narrow pre-charge device sharing P5's node
# ============================================================================

require_relative '../../../layout/lib/hedgerail'

Hedgerail.build("hr_tdpl_and2_1") do |out|
  cell = Hedgerail::Cell.new("hr_tdpl_and2_1")
  cell.frame
  cell.row(:p, "Z P5 VDD P10 M")
  cell.write(out)
end
