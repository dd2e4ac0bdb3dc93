cell: sa_side_by_side
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply_v: 1.2
bitline_ff: 64
load_ff: 10
sizes: ../../specs/cache_bank.sizes.yaml

patterns:
  input: {pattern: AAAABBBB, dummies: 1}
