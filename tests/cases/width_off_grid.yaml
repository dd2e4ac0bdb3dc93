cell: sa_width_off_grid
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply: 1.2 V
bitline: 64 fF
load: 10 fF
sizes: width_off_grid.sizes.yaml

patterns:
  input: {pattern: ABBAABBA, dummies: 1}
