# ============================================================================
# driven_cell.yaml    description of the driven-arc test cell
# ============================================================================

inputs:  [A, A_N, CHARGE_N, EVAL, DISCHARGE]

outputs:
  Y:   "DISCHARGE"
  Y_N: "CHARGE_N"

walk:
  cycle: [CHARGE_N=1, EVAL=1, DISCHARGE=1, A=1, A_N=1, EVAL=0, CHARGE_N=0, DISCHARGE=0, A=0, A_N=0]

arcs:
  - {pin: Y,   related: DISCHARGE, edge: rise}
  - {pin: Y,   related: DISCHARGE, edge: fall}
  - {pin: Y_N, related: CHARGE_N,  edge: rise}
  - {pin: Y_N, related: CHARGE_N,  edge: fall}

driven:
  driver:  driven_driver
  related: DISCHARGE
  edge:    fall
  pairs:   [[A, A_N]]

leakage:
  - "!A & !A_N & !CHARGE_N & !EVAL & !DISCHARGE"
