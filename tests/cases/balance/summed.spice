* ============================================================================
* summed.spice    one coupling split over three capacitors
* ============================================================================

.subckt summed A A_N Y Y_N VDD VSS
X0 z x vp VDD sg13_lv_pmos w=0.58u l=0.13u
X1 x z vp VDD sg13_lv_pmos w=0.58u l=0.13u
X2 z x zs VSS sg13_lv_nmos w=0.6u l=0.13u
X3 xs z x VSS sg13_lv_nmos w=0.6u l=0.13u
X4 xs A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X5 zs A_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X6 Y_N x VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X7 Y z VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Cw0 vp x 0.1f
Cw1 x vp 100a
Cw2 vp
+ x 1e-16
Cw3 vp z 3e-16
.ends summed
