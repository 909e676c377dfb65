* data bits on VDDD
Vddd vddd 0 {vddd}
Bd7 d7 0 v = v(vddd) * binary(v(code), 128)
Bd6 d6 0 v = v(vddd) * binary(v(code), 64)
Bd5 d5 0 v = v(vddd) * binary(v(code), 32)
Bd4 d4 0 v = v(vddd) * binary(v(code), 16)
Bd3 d3 0 v = v(vddd) * binary(v(code), 8)
Bd2 d2 0 v = v(vddd) * binary(v(code), 4)
Bd1 d1 0 v = v(vddd) * binary(v(code), 2)
Bd0 d0 0 v = v(vddd) * binary(v(code), 1)
