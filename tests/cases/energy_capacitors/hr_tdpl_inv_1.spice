* ============================================================================
* hr_tdpl_inv_1.spice    ideal TDPL inverter charging two known capacitors
* ============================================================================
* The schedule assumes the meter's 5 ns cycle, with each pre-charge starting
* at a multiple of 5 ns. C1 = 10 fF charges from VDD 50 ps after the start
* of every even cycle and C2 = 20 fF 100 ps before the end of every odd
* cycle. Both discharge to VSS 2.5 ns into every even cycle, while their
* charging switches are open, so the supply sees only the charging.

.subckt hr_tdpl_inv_1 A A_N CHARGE_N EVAL DISCHARGE Y Y_N VDD VSS

* logic
by   Y    VSS  v = {vdd} * ((v(DISCHARGE, VSS) > {vdd}/2) || ((v(CHARGE_N, VSS) > {vdd}/2)
+                   && (v(EVAL, VSS) > {vdd}/2) && (v(A_N, VSS) > {vdd}/2)))
by_n Y_N  VSS  v = {vdd} * ((v(DISCHARGE, VSS) > {vdd}/2) || ((v(CHARGE_N, VSS) > {vdd}/2)
+                   && (v(EVAL, VSS) > {vdd}/2) && (v(A, VSS) > {vdd}/2)))
bx   x    VSS  v = {vdd} * (v(Y_N, VSS) < {vdd}/2)
bz   z    VSS  v = {vdd} * (v(Y, VSS) < {vdd}/2)

* capacitors under test
c1      store_1  VSS  10f
c2      store_2  VSS  20f
scharge_1    VDD      store_1  charge_1   VSS  ideal_switch
scharge_2    VDD      store_2  charge_2   VSS  ideal_switch
sempty_1     store_1  VSS      empty      VSS  ideal_switch
sempty_2     store_2  VSS      empty      VSS  ideal_switch

* switch schedule
vcharge_1  charge_1  VSS  pulse(0 1 50p   10p 10p 200p 10n)
vcharge_2  charge_2  VSS  pulse(0 1 9.9n  10p 10p 40p  10n)
vempty     empty     VSS  pulse(0 1 2.5n  10p 10p 200p 10n)

.model ideal_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
.ends
