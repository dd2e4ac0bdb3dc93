cell: sa_length_short
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply_v: 1.2
bitline_ff: 64
load_ff: 10
sizes: length_short.sizes.yaml

patterns:
  input: {pattern: ABBAABBA, dummies: 1}
