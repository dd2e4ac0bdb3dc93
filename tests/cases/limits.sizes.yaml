input: {type: nmos, w: 0.15, l: 0.13, fingers: 4}
