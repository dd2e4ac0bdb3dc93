input: {type: nmos, w: 0.255, l: 0.13, fingers: 4}
