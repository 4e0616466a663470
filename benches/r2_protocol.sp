* ============================================================================
* r2_protocol.sp    two protocol cycles, A then A_N
* ============================================================================

* ----------------------------------------------------------------------------
* Cell and supply
* ----------------------------------------------------------------------------

xdut  A A_N CHARGE_N EVAL DISCHARGE Y Y_N VDD VSS  hr_tdpl_inv_1
vvdd  VDD 0  {vdd}
vvss  VSS 0  0

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* Each cycle runs pre-charge, pre-charge off, evaluation, discharge and
* evaluation off for 1 ns each, then an overlap of 50 ps, in which CHARGE_N
* has fallen and DISCHARGE is still high. The data rail returns to 0 half-way
* through the next pre-charge. The first cycle evaluates A = 1 and the second
* A_N = 1.

vcharge_n   CHARGE_N   0  pwl(0 0  1n 0  1.02n {vdd}  5n {vdd}  5.02n 0
+                                      7n 0  7.02n {vdd}  11n {vdd}  11.02n 0)
veval       EVAL       0  pwl(0 0  2n 0  2.02n {vdd}  4n {vdd}  4.02n 0
+                                      8n 0  8.02n {vdd}  10n {vdd}  10.02n 0)
vdischarge  DISCHARGE  0  pwl(0 0  3n 0  3.02n {vdd}  5.05n {vdd}  5.07n 0
+                                      9n 0  9.02n {vdd}  11.05n {vdd}  11.07n 0)
va          A          0  pwl(0 0  2n 0  2.02n {vdd}  5.5n {vdd}  5.52n 0)
va_n        A_N        0  pwl(0 0  8n 0  8.02n {vdd}  11.5n {vdd}  11.52n 0)

* ----------------------------------------------------------------------------
* Levels at the end of each phase
* ----------------------------------------------------------------------------
* The rails follow Y = DISCHARGE | (CHARGE_N & EVAL & A_N) and
* Y_N = DISCHARGE | (CHARGE_N & EVAL & A), in units of vdd.

.control
tran 5p 13n

compose phase_end  values 1n 2n 3n 4n 5n 5.05n  7n 8n 9n 10n 11n 11.05n  13n
compose y_rail     values 0  0  0  1  1  1      0  0  1  1   1   1       0
compose y_n_rail   values 0  0  1  1  1  1      0  0  0  1   1   1       0

meas tran supply find v(vdd) at=1n

let worst = 0
let index = 0
while index < length(phase_end)
  let moment = phase_end[index]
  let phase  = index + 1
  meas tran y_phase_$&phase    find v(y)    at=$&moment
  meas tran y_n_phase_$&phase  find v(y_n)  at=$&moment

  let y_error   = abs(y_phase_$&phase - y_rail[index] * supply) / supply
  let y_n_error = abs(y_n_phase_$&phase - y_n_rail[index] * supply) / supply
  if y_error > worst
    let worst = y_error
  end
  if y_n_error > worst
    let worst = y_n_error
  end
  let index = index + 1
end

let level_error_pct = 100 * worst
echo "level_error_pct = $&level_error_pct"
.endc
