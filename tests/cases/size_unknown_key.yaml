cell: sa_size_unknown_key
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply: 1.2 V
bitline: 64 fF
load: 10 fF
sizes: size_unknown_key.sizes.yaml

patterns:
  input: {pattern: ABBAABBA, dummies: 1}
