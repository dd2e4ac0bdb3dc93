cell: sa_unknown_device
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply: 1.2 V
bitline: 64 fF
load: 10 fF
sizes: unknown_device.sizes.yaml

patterns:
  input: {pattern: ABBAABBA, dummies: 1}
