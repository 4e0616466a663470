* ============================================================================
* driven_driver.spice    stand-in driver of the driven-arc cases
* ============================================================================
* Both outputs follow DISCHARGE through 1 kohm, as a TDPL driver's outputs
* fall once DISCHARGE does.

.subckt driven_driver A A_N CHARGE_N EVAL DISCHARGE Y Y_N VDD VSS
R1 DISCHARGE Y   1k
R2 DISCHARGE Y_N 1k
.ends
