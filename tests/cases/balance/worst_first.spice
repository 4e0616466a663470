* ============================================================================
* worst_first.spice    larger of two unbalanced couplings first
* ============================================================================

.subckt worst_first A A_N Y Y_N VDD VSS
X0 z x vp VDD sg13_lv_pmos w=0.58u l=0.13u
X1 x z vp VDD sg13_lv_pmos w=0.58u l=0.13u
X2 z x zs VSS sg13_lv_nmos w=0.6u l=0.13u
X3 xs z x VSS sg13_lv_nmos w=0.6u l=0.13u
X4 xs A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X5 zs A_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X6 Y_N x VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X7 Y z VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Cw0 vp xs 0.50f
Cw1 vp zs 0.10f
Cw2 m x 0.10f
Cw3 m z 0.30f
.ends worst_first
