# first sizing, taken from the hand sizing of the planning runs; not a result of the sizing study
# w is the width of one finger in um, l the length in um, fingers the count per device

input:      {type: nmos, w: 0.5, l: 0.25, fingers: 4}
tail:       {type: nmos, w: 1.0, l: 0.13, fingers: 3}
latch_n:    {type: nmos, w: 0.5, l: 0.13, fingers: 2}
latch_p:    {type: pmos, w: 0.5, l: 0.13, fingers: 2}
precharge_out: {type: pmos, w: 0.25, l: 0.13, fingers: 2}
precharge_xy:  {type: pmos, w: 0.25, l: 0.13, fingers: 2}
switch:     {type: pmos, w: 0.25, l: 0.13, fingers: 2}
hold:       {type: nmos, w: 1.0, l: 1.0, fingers: 2}
inverter_n: {type: nmos, w: 0.25, l: 0.13, fingers: 2}
inverter_p: {type: pmos, w: 0.5, l: 0.13, fingers: 2}

# phase generator, one finger on each side of the axis
delay_n:    {type: nmos, w: 0.5, l: 0.13, fingers: 2}
delay_p:    {type: pmos, w: 1.0, l: 0.13, fingers: 2}
nand_n:     {type: nmos, w: 1.0, l: 0.13, fingers: 2}
nand_p:     {type: pmos, w: 1.0, l: 0.13, fingers: 2}
nor_n:      {type: nmos, w: 0.5, l: 0.13, fingers: 2}
nor_p:      {type: pmos, w: 1.0, l: 0.13, fingers: 2}
tail_drive_n:   {type: nmos, w: 1.0, l: 0.13, fingers: 2}
tail_drive_p:   {type: pmos, w: 2.0, l: 0.13, fingers: 2}
switch_drive_n: {type: nmos, w: 0.5, l: 0.13, fingers: 2}
switch_drive_p: {type: pmos, w: 1.0, l: 0.13, fingers: 2}
