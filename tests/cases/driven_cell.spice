* ============================================================================
* driven_cell.spice    resistors of the driven-arc hand calculation
* ============================================================================
* Y follows DISCHARGE and Y_N follows CHARGE_N, each through 100 kohm. The
* data pair A, A_N only loads its driver.

.subckt driven_cell A A_N CHARGE_N EVAL DISCHARGE Y Y_N VDD VSS
R1 DISCHARGE Y   100k
R2 CHARGE_N  Y_N 100k
C1 A         VSS 1f
C2 A_N       VSS 1f
.ends
