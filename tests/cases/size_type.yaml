cell: sa_size_type
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply: 1.2 V
bitline: 64 fF
load: 10 fF
sizes: size_type.sizes.yaml

patterns:
  input: {pattern: ABBAABBA, dummies: 1}
