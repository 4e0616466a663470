* ============================================================================
* history_cell.spice    ideal SABL inverter of the history walk cases
* ============================================================================
* Each output's source switches when CLK and its input both cross 0.6 V, and
* the output follows it through 10 kohm into 10 fF, so RC is 100 ps.

.subckt history_cell A A_N CLK Y Y_N VDD VSS
B1 Y_IDEAL   VSS V = 1.2 * u(v(CLK) - 0.6) * u(v(A_N) - 0.6)
B2 Y_N_IDEAL VSS V = 1.2 * u(v(CLK) - 0.6) * u(v(A) - 0.6)
R1 Y_IDEAL   Y   10k
R2 Y_N_IDEAL Y_N 10k
C1 Y         VSS 10f
C2 Y_N       VSS 10f
.ends
