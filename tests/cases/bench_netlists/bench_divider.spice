* ============================================================================
* bench_divider.spice    resistor divider standing in for a cell
* ============================================================================

.subckt bench_divider A Y VSS
rtop     A Y    10k
rbottom  Y VSS  10k
.ends bench_divider
