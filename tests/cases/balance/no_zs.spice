* ============================================================================
* no_zs.spice    cell without the ZS net of the Z side
* ============================================================================

.subckt no_zs A A_N Y Y_N VDD VSS
X0 z x vp VDD sg13_lv_pmos w=0.58u l=0.13u
X1 x z vp VDD sg13_lv_pmos w=0.58u l=0.13u
X2 xs z x VSS sg13_lv_nmos w=0.6u l=0.13u
X3 Y_N x VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X4 Y z VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Cw0 vp x 0.3f
Cw1 vp z 0.3f
.ends no_zs
