* ============================================================================
* driven_slow_driver.spice    slow stand-in driver of the driven-arc cases
* ============================================================================
* Both outputs follow DISCHARGE through 1 Mohm into the test cell's 1 fF
* pins, so they fall with RC = 1 ns, long beside the 50 ps ramp.

.subckt driven_slow_driver A A_N CHARGE_N EVAL DISCHARGE Y Y_N VDD VSS
R1 DISCHARGE Y   1meg
R2 DISCHARGE Y_N 1meg
.ends
