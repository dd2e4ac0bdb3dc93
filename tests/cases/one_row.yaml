cell: sa_side_by_side
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply: 1.2 V
bitline: 64 fF
load: 10 fF
sizes: ../../specs/cache_bank.sizes.yaml

patterns:
  input: {pattern: AAAABBBB, dummies: 1}
