* ============================================================================
* other_cell.spice    netlist that holds another cell only
* ============================================================================

.subckt hr_tdpl_buf_1 A A_N Y Y_N VDD VSS
X0 Y_N x VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X1 Y z VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Cw0 x xs 0.2f
Cw1 z zs 0.2f
.ends hr_tdpl_buf_1
