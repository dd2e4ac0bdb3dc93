cell: sa_load_garbled
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply: 1.2 V
bitline: 64 fF
load: ten fF
sizes: ../../specs/cache_bank.sizes.yaml

patterns:
  input: {pattern: ABBAABBA, dummies: 1}
