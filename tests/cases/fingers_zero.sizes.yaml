input:      {type: nmos, w: 0.5, l: 0.25, fingers: 4}
tail:       {type: nmos, w: 1.0, l: 0.13, fingers: 2}
latch_n:    {type: nmos, w: 0.5, l: 0.13, fingers: 0}
