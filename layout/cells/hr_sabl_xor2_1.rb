# encoding: UTF-8
# ============================================================================
# hr_sabl_xor2_1.rb    SABL dual-rail XOR2/XNOR2, drive 1
# ============================================================================

require_relative '../lib/xor2'

Hedgerail.build("hr_sabl_xor2_1") do |out|
  cell = Hedgerail::Cell.new("hr_sabl_xor2_1")
  Hedgerail.xor2(cell, false)
  cell.write(out)
end
