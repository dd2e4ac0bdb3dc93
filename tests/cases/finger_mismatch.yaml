cell: sa_finger_mismatch
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply: 1.2 V
bitline: 64 fF
load: 10 fF
sizes: ../../specs/cache_bank.sizes.yaml

# the sizes give the input pair 4 fingers
patterns:
  input: {pattern: ABBA, dummies: 1}
