* ============================================================================
* r1_arrival.sp    AND2 inputs arriving one after the other
* ============================================================================

* ----------------------------------------------------------------------------
* Cell and supply
* ----------------------------------------------------------------------------

xdut  A A_N B B_N CHARGE_N EVAL DISCHARGE Y Y_N VDD VSS  hr_tdpl_and2_1
vvdd  VDD 0  {vdd}
vvss  VSS 0  0

* ----------------------------------------------------------------------------
* Phases and data
* ----------------------------------------------------------------------------
* Two protocol cycles of 6 ns. In the first, B rises 200 ps before A, so the
* gate must read AND. In the second, A rises 200 ps before B_N, so it must
* read NAND. The other rails rise in discharge and every rail returns to 0
* half-way through the next pre-charge.

vcharge_n   CHARGE_N   0  pwl(0 0  1n 0  1.02n {vdd}  5.05n {vdd}  5.07n 0
+                                      7n 0  7.02n {vdd}  11.05n {vdd}  11.07n 0)
veval       EVAL       0  pwl(0 0  2n 0  2.02n {vdd}  5n {vdd}  5.02n 0
+                                      8n 0  8.02n {vdd}  11n {vdd}  11.02n 0)
vdischarge  DISCHARGE  0  pwl(0 0  4n 0  4.02n {vdd}  5.1n {vdd}  5.12n 0
+                                      10n 0  10.02n {vdd}  11.1n {vdd}  11.12n 0)
vb          B          0  pwl(0 0  2.2n 0  2.22n {vdd}  5.5n {vdd}  5.52n 0
+                                      10.5n 0  10.52n {vdd}  11.5n {vdd}  11.52n 0)
va          A          0  pwl(0 0  2.4n 0  2.42n {vdd}  5.5n {vdd}  5.52n 0
+                                      8.2n 0  8.22n {vdd}  11.5n {vdd}  11.52n 0)
va_n        A_N        0  pwl(0 0  4.5n 0  4.52n {vdd}  5.5n {vdd}  5.52n 0
+                                      10.5n 0  10.52n {vdd}  11.5n {vdd}  11.52n 0)
vb_n        B_N        0  pwl(0 0  4.5n 0  4.52n {vdd}  5.5n {vdd}  5.52n 0
+                                      8.4n 0  8.42n {vdd}  11.5n {vdd}  11.52n 0)

* ----------------------------------------------------------------------------
* Levels at the end of each evaluation
* ----------------------------------------------------------------------------
* Y = A & B and Y_N = !(A & B), 100 ps before DISCHARGE rises, in units of
* vdd.

.control
tran 5p 12n

meas tran supply          find v(vdd)  at=1n
meas tran y_b_then_a      find v(y)    at=3.9n
meas tran y_n_b_then_a    find v(y_n)  at=3.9n
meas tran y_a_then_b_n    find v(y)    at=9.9n
meas tran y_n_a_then_b_n  find v(y_n)  at=9.9n

let worst = abs(y_b_then_a - supply)
let error = abs(y_n_b_then_a)
if error > worst
  let worst = error
end
let error = abs(y_a_then_b_n)
if error > worst
  let worst = error
end
let error = abs(y_n_a_then_b_n - supply)
if error > worst
  let worst = error
end

let level_error_pct = 100 * worst / supply
echo "level_error_pct = $&level_error_pct"
.endc
