* ============================================================================
* bench_broken.sp    divider bench with an unclosed load expression
* ============================================================================

xdut   A Y VSS  bench_divider
va     A   0  {vdd}
vvss   VSS 0  0
rload  Y   0  {2 * vdd *}

.control
op
let y_level = v(y)
echo "y_level = $&y_level"
.endc
