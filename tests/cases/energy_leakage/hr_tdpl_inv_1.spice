* ============================================================================
* hr_tdpl_inv_1.spice    ideal TDPL inverter with a 1.2 Mohm supply leak
* ============================================================================
* At 1.2 V the leak draws 1.0 uA in every phase.

.subckt hr_tdpl_inv_1 A A_N CHARGE_N EVAL DISCHARGE Y Y_N VDD VSS

* logic
by   Y    VSS  v = {vdd} * ((v(DISCHARGE, VSS) > {vdd}/2) || ((v(CHARGE_N, VSS) > {vdd}/2)
+                   && (v(EVAL, VSS) > {vdd}/2) && (v(A_N, VSS) > {vdd}/2)))
by_n Y_N  VSS  v = {vdd} * ((v(DISCHARGE, VSS) > {vdd}/2) || ((v(CHARGE_N, VSS) > {vdd}/2)
+                   && (v(EVAL, VSS) > {vdd}/2) && (v(A, VSS) > {vdd}/2)))
bx   x    VSS  v = {vdd} * (v(Y_N, VSS) < {vdd}/2)
bz   z    VSS  v = {vdd} * (v(Y, VSS) < {vdd}/2)

* leak under test
rleak  VDD  VSS  1.2meg
.ends
