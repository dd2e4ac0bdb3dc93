input: {type: nmos, w: 0.14, l: 0.13, fingers: 4}
