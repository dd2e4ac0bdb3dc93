cell: sa_width_with_unit
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply: 1.2 V
bitline: 64 fF
load: 10 fF
sizes: width_with_unit.sizes.yaml

patterns:
  input: {pattern: ABBAABBA, dummies: 1}
