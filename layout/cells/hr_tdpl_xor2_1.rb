# encoding: UTF-8
# ============================================================================
# hr_tdpl_xor2_1.rb    TDPL dual-rail XOR2/XNOR2, drive 1
# ============================================================================

require_relative '../lib/xor2'

Hedgerail.build("hr_tdpl_xor2_1") do |out|
  cell = Hedgerail::Cell.new("hr_tdpl_xor2_1")
  Hedgerail.xor2(cell, true)
  cell.write(out)
end
