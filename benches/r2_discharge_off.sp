* ============================================================================
* r2_discharge_off.sp    old end of cycle, DISCHARGE falls before CHARGE_N
* ============================================================================

* ----------------------------------------------------------------------------
* Cell and supply
* ----------------------------------------------------------------------------

xdut  A A_N CHARGE_N EVAL DISCHARGE Y Y_N VDD VSS  hr_tdpl_inv_1
vvdd  VDD 0  {vdd}
vvss  VSS 0  0

* ----------------------------------------------------------------------------
* Phases, old order
* ----------------------------------------------------------------------------
* Pre-charge off at 1 ns, evaluation of A_N = 1 at 2 ns, discharge at 3 ns,
* evaluation off at 4 ns. DISCHARGE then falls at 5 ns while CHARGE_N stays
* high, and that state is held for 6 ns.

vcharge_n   CHARGE_N   0  pwl(0 0  1n 0  1.05n {vdd})
veval       EVAL       0  pwl(0 0  2n 0  2.05n {vdd}  4n {vdd}  4.05n 0)
va          A          0  0
va_n        A_N        0  pwl(0 0  2n 0  2.05n {vdd})
vdischarge  DISCHARGE  0  pwl(0 0  3n 0  3.05n {vdd}  5n {vdd}  5.05n 0)

* ----------------------------------------------------------------------------
* Levels at the end of the hold
* ----------------------------------------------------------------------------
* The function gives Y = Y_N = 0 with DISCHARGE and EVAL low.

.control
tran 5p 11n

meas tran supply     find v(vdd)     at=11n
meas tran y_level    find v(y)       at=11n
meas tran y_n_level  find v(y_n)     at=11n
meas tran x_level    find v(xdut.x)  at=11n
meas tran z_level    find v(xdut.z)  at=11n

let worst = abs(y_level)
if abs(y_n_level) > worst
  let worst = abs(y_n_level)
end
let level_error_pct = 100 * worst / supply
echo "level_error_pct = $&level_error_pct"
.endc
