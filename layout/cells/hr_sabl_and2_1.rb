# encoding: UTF-8
# ============================================================================
# hr_sabl_and2_1.rb    SABL dual-rail AND2/NAND2, drive 1
# ============================================================================

require_relative '../lib/and2'

Hedgerail.build("hr_sabl_and2_1") do |out|
  cell = Hedgerail::Cell.new("hr_sabl_and2_1")
  Hedgerail.and2(cell, false)
  cell.write(out)
end
