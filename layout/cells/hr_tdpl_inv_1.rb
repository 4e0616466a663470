# encoding: UTF-8
# ============================================================================
# hr_tdpl_inv_1.rb    TDPL dual-rail inverter, drive 1
# ============================================================================

require_relative '../lib/inverter'

Hedgerail.build("hr_tdpl_inv_1") do |out|
  cell = Hedgerail::Cell.new("hr_tdpl_inv_1")
  Hedgerail.inverter(cell, true)
  cell.write(out)
end
