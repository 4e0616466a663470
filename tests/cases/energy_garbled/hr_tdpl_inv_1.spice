* ============================================================================
* hr_tdpl_inv_1.spice    netlist that holds another cell only
* ============================================================================

.subckt hr_tdpl_buf_1 A A_N CHARGE_N EVAL DISCHARGE Y Y_N VDD VSS
rleak  VDD  VSS  1.2meg
.ends
