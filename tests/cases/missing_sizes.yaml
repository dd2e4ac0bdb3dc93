cell: sa_missing
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply_v: 1.2
bitline_ff: 64
load_ff: 10
sizes: missing.sizes.yaml

patterns:
  input: {pattern: ABBAABBA, dummies: 1}
