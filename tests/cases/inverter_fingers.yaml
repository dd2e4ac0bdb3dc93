cell: sa_inverter_fingers
kit: ihp-sg13g2
topology: strongarm
inputs: isolated
supply: 1.2 V
bitline: 64 fF
load: 10 fF
sizes: inverter_fingers.sizes.yaml

patterns:
  input: {pattern: BBAA/AABB, dummies: 1}
