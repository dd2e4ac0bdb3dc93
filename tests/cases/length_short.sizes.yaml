input: {type: nmos, w: 0.5, l: 0.125, fingers: 4}
