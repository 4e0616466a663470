# ============================================================================
# switch_cell.yaml    description of the switched test cell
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
  - "A"
