* ============================================================================
* rc_cell.spice    resistor of the characteriser's hand calculation
* ============================================================================
* With the 2 fF load of the first grid point, RC is 200 ps.

.subckt rc_cell A Y VDD VSS
R1 A Y 100k
.ends
