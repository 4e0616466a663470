* ============================================================================
* bench_silent.sp    divider bench that prints no measurement
* ============================================================================

xdut  A Y VSS  bench_divider
va    A   0  {vdd}
vvss  VSS 0  0

.control
op
.endc
