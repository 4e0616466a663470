* ============================================================================
* switch_cell.spice    switched output with known energy and static current
* ============================================================================
* Y is switched to VDD or VSS and carries an inner 1 fF, and A carries 3 fF.
* The 1 Mohm resistor draws a static current in every state.

.subckt switch_cell A Y VDD VSS
S1 VDD Y A VSS pull
S2 Y VSS VSS A release
C1 Y VSS 1f
C2 A VSS 3f
R1 VDD VSS 1meg
.model pull    sw vt=0.5  vh=0.02 ron=10k roff=1e12
.model release sw vt=-0.5 vh=0.02 ron=10k roff=1e12
.ends
