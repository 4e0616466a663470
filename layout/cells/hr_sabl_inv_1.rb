# encoding: UTF-8
# ============================================================================
# hr_sabl_inv_1.rb    SABL dual-rail inverter, drive 1
# ============================================================================

require_relative '../lib/inverter'

Hedgerail.build("hr_sabl_inv_1") do |out|
  cell = Hedgerail::Cell.new("hr_sabl_inv_1")
  Hedgerail.inverter(cell, false)
  cell.write(out)
end
