cell: sa_length_short
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply: 1.2 V
bitline: 64 fF
load: 10 fF
sizes: length_short.sizes.yaml

patterns:
  input: {pattern: ABBAABBA, dummies: 1}
