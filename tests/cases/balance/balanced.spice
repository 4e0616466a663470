* ============================================================================
* balanced.spice    sense nodes coupled alike on both sides
* ============================================================================

.subckt balanced A A_N Y Y_N VDD VSS
X0 z x vp VDD sg13_lv_pmos w=0.58u l=0.13u
X1 x z vp VDD sg13_lv_pmos w=0.58u l=0.13u
X2 z x zs VSS sg13_lv_nmos w=0.6u l=0.13u
X3 xs z x VSS sg13_lv_nmos w=0.6u l=0.13u
X4 xs A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X5 zs A_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X6 Y_N x VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X7 Y z VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Cw0 A x 1.4e-16
Cw1 A_N z 1.4e-16
Cw2 vp x 3e-16
Cw3 vp z 3e-16
Cw4 x xs 2e-16
Cw5 z zs 2e-16
Cw6 Y_N x 5e-17
Cw7 Y z 5e-17
Cw8 VDD x 5e-16
Cw9 VDD z 5e-16
Cw10 x z 2.4e-15
.ends balanced
