# encoding: UTF-8
# ============================================================================
# hr_tdpl_and2_1.rb    TDPL dual-rail AND2/NAND2, drive 1
# ============================================================================

require_relative '../lib/and2'

Hedgerail.build("hr_tdpl_and2_1") do |out|
  cell = Hedgerail::Cell.new("hr_tdpl_and2_1")
  Hedgerail.and2(cell, true)
  cell.write(out)
end
