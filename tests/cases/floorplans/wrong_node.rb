# encoding: UTF-8
# ============================================================================
# wrong_node.rb    a footer finger claiming the sense node X
# ============================================================================

require_relative '../../../layout/lib/hedgerail'

Hedgerail.build("hr_tdpl_inv_1") do |out|
  cell = Hedgerail::Cell.new("hr_tdpl_inv_1")
  cell.frame
  cell.row(:n, "Y_N N8 VSS N7 X N2 (XS) N5 F")
  cell.write(out)
end
