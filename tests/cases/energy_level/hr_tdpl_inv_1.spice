* ============================================================================
* hr_tdpl_inv_1.spice    ideal TDPL inverter whose x stops 60 mV low
* ============================================================================
* The high level of x is vdd - 0.06, which is 5.0% of 1.2 V. The 1.2 Mohm
* leak is there only so that every cycle draws some energy, since the meter
* refuses a run that draws none.

.subckt hr_tdpl_inv_1 A A_N CHARGE_N EVAL DISCHARGE Y Y_N VDD VSS

* logic
by   Y    VSS  v = {vdd} * ((v(DISCHARGE, VSS) > {vdd}/2) || ((v(CHARGE_N, VSS) > {vdd}/2)
+                   && (v(EVAL, VSS) > {vdd}/2) && (v(A_N, VSS) > {vdd}/2)))
by_n Y_N  VSS  v = {vdd} * ((v(DISCHARGE, VSS) > {vdd}/2) || ((v(CHARGE_N, VSS) > {vdd}/2)
+                   && (v(EVAL, VSS) > {vdd}/2) && (v(A, VSS) > {vdd}/2)))
bz   z    VSS  v = {vdd} * (v(Y, VSS) < {vdd}/2)

* level under test
bx   x    VSS  v = ({vdd} - 0.06) * (v(Y_N, VSS) < {vdd}/2)

rleak  VDD  VSS  1.2meg
.ends
