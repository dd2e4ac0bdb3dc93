cell: sa_missing_bitline
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply: 1.2 V
load: 10 fF
sizes: ../../specs/cache_bank.sizes.yaml

patterns:
  input: {pattern: ABBAABBA, dummies: 1}
