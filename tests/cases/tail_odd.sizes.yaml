# test case: the sizes of specs/cache_bank.sizes.yaml with an odd tail finger count
# w is the width of one finger in um, l the length in um, fingers the count per device

input:      {type: nmos, w: 0.5, l: 0.25, fingers: 4}
tail:       {type: nmos, w: 0.5, l: 0.13, fingers: 3}
latch_n:    {type: nmos, w: 0.5, l: 0.13, fingers: 2}
latch_p:    {type: pmos, w: 0.5, l: 0.13, fingers: 2}
precharge_out: {type: pmos, w: 0.25, l: 0.13, fingers: 2}
precharge_xy:  {type: pmos, w: 0.25, l: 0.13, fingers: 2}
switch:     {type: pmos, w: 0.25, l: 0.13, fingers: 2}
hold:       {type: nmos, w: 1.0, l: 1.0, fingers: 2}
inverter_n: {type: nmos, w: 0.3, l: 0.13, fingers: 2}
inverter_p: {type: pmos, w: 0.33, l: 0.13, fingers: 3}

# phase generator, one row on the axis, at the widths of the hand sizing
delay_n:    {type: nmos, w: 0.3, l: 0.13, fingers: 1}
delay_p:    {type: pmos, w: 0.6, l: 0.13, fingers: 1}
nand_n:     {type: nmos, w: 0.6, l: 0.13, fingers: 1}
nand_p:     {type: pmos, w: 0.6, l: 0.13, fingers: 1}
nor_n:      {type: nmos, w: 0.3, l: 0.13, fingers: 1}
nor_p:      {type: pmos, w: 0.6, l: 0.13, fingers: 1}
tail_drive_n:   {type: nmos, w: 1.0, l: 0.13, fingers: 1}
tail_drive_p:   {type: pmos, w: 1.0, l: 0.13, fingers: 2}
switch_drive_n: {type: nmos, w: 0.5, l: 0.13, fingers: 1}
switch_drive_p: {type: pmos, w: 1.0, l: 0.13, fingers: 1}
