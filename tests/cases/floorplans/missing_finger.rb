# encoding: UTF-8
# ============================================================================
# missing_finger.rb    a footer drawn with one of its two fingers
# ============================================================================

require_relative '../../../layout/lib/hedgerail'

Hedgerail.build("hr_tdpl_inv_1") do |out|
  cell = Hedgerail::Cell.new("hr_tdpl_inv_1")
  cell.frame
  cell.row(:n, "Y_N N8 VSS N7 F N5 (XS) N2 X N1 VSS N4 Z N3 (ZS) N6 F")
  cell.row(:p, "Y_N P8 VDD P8 Y_N P8 VDD P3 X P2 VP P1 VDD P1 VP P4 Z P5 VDD P9 Y P9 VDD P9 Y")
  cell.write(out)
end
