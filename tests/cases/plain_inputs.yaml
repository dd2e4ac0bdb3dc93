cell: sa_plain
kit: ihp-sg13g2
topology: strongarm
inputs: plain
supply: 1.2 V
bitline: 64 fF
load: 10 fF
sizes: ../../specs/cache_bank.sizes.yaml

patterns:
  input: {pattern: ABBAABBA, dummies: 1}
