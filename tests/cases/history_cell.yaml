# ============================================================================
# history_cell.yaml    description of the history walk test cell
# ============================================================================

inputs:  [A, A_N, CLK]

outputs:
  Y:   "CLK & A_N"
  Y_N: "CLK & A"

walk:
  late_a_n:  [CLK=1, A_N=1, CLK=0, A_N=0]
  late_a:    [CLK=1, A=1, CLK=0, A=0]
  early_a_n: [A_N=1, CLK=1, CLK=0, A_N=0]
  early_a:   [A=1, CLK=1, CLK=0, A=0]
  no_data:   [CLK=1, CLK=0]

arcs:
  - {pin: Y,   related: A_N, edge: rise, when: "CLK"}
  - {pin: Y,   related: CLK, edge: rise, when: "A_N"}
  - {pin: Y,   related: CLK, edge: fall, when: "A_N"}
  - {pin: Y_N, related: A,   edge: rise, when: "CLK"}
  - {pin: Y_N, related: CLK, edge: rise, when: "A"}
  - {pin: Y_N, related: CLK, edge: fall, when: "A"}

history:
  driver: history_cell
  clock:  CLK
  pairs:  [[A, A_N]]
  hold:   4

leakage:
  - "!CLK & !A & !A_N"
