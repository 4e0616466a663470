# ============================================================================
# rc_cell.yaml    description of the hand-calculation resistor
# ============================================================================

inputs:  [A]

outputs:
  Y: "A"

walk:
  pulse: [A=1, A=0]

arcs:
  - {pin: Y, related: A, edge: rise}
  - {pin: Y, related: A, edge: fall}

leakage:
  - "!A"
