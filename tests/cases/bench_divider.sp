* ============================================================================
* bench_divider.sp    divider bench that prints half the supply
* ============================================================================

xdut  A Y VSS  bench_divider
va    A   0  {vdd}
vvss  VSS 0  0

.control
op
let y_level = v(y)
echo "y_level = $&y_level"
.endc
