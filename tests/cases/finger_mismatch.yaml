cell: sa_finger_mismatch
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply_v: 1.2
bitline_ff: 64
load_ff: 10
sizes: ../../specs/cache_bank.sizes.yaml

# the sizes give the input pair 4 fingers
patterns:
  input: {pattern: ABBA, dummies: 1}
