# encoding: UTF-8
# ============================================================================
# bare_end.rb    a row that ends on a node without contact
# ============================================================================

require_relative '../../../layout/lib/hedgerail'

Hedgerail.build("hr_tdpl_inv_1") do |out|
  cell = Hedgerail::Cell.new("hr_tdpl_inv_1")
  cell.frame
  cell.row(:n, "X N2 (XS)")
  cell.write(out)
end
