cell: sa_no_input_pattern
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply: 1.2 V
bitline: 64 fF
load: 10 fF
sizes: ../../specs/cache_bank.sizes.yaml

patterns:
  latch_n: {pattern: AB/BA, dummies: 1}
