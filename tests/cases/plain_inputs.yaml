cell: sa_plain
kit: ihp-sg13g2
topology: strongarm
inputs: plain
supply_v: 1.2
bitline_ff: 64
load_ff: 10
sizes: ../../specs/cache_bank.sizes.yaml

patterns:
  input: {pattern: ABBAABBA, dummies: 1}
