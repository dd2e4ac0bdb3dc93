# test case: routed lengths of the latch nodes, x and y at their 12 um budget and ox and oy at their 15 um
x: {Metal1: 4.0, Metal2: 6.0, Metal3: 2.0}
y: {Metal1: 4.0, Metal2: 6.0, Metal3: 2.0}
ox: {Metal1: 5.0, Metal2: 5.0, Metal3: 5.0}
oy: {Metal1: 5.0, Metal2: 5.0, Metal3: 5.0}
Q: {Metal2: 3.0}
