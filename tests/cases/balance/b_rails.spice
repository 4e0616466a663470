* ============================================================================
* b_rails.spice    B and B_N each coupled to one sense node
* ============================================================================

.subckt b_rails A A_N B B_N Y Y_N VDD VSS
X0 z x vp VDD sg13_lv_pmos w=0.58u l=0.13u
X1 x z vp VDD sg13_lv_pmos w=0.58u l=0.13u
X2 z x zs VSS sg13_lv_nmos w=0.6u l=0.13u
X3 xs z x VSS sg13_lv_nmos w=0.6u l=0.13u
X4 Y_N x VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X5 Y z VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Cw0 B x 3e-16
Cw1 B_N z 3e-16
.ends b_rails
