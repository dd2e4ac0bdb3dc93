cell: sa_two_rows
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply: 1.2 V
bitline: 64 fF
load: 10 fF
sizes: ../../specs/cache_bank.sizes.yaml

patterns:
  input: {pattern: ABBA/BAAB, dummies: 1}
