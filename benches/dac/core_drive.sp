.func thermometer(x, threshold) {(1 - part(x)) * u(whole(x) - threshold) + part(x) * u(whole(x) + 1 - threshold)}

* thermometer segments in the array's switching order
Bon_t02 on_t02 0 v = thermometer(v(code), 15.5)
Bon_t01 on_t01 0 v = thermometer(v(code), 31.5)
Bon_t07 on_t07 0 v = thermometer(v(code), 47.5)
Bon_t09 on_t09 0 v = thermometer(v(code), 63.5)
Bon_t08 on_t08 0 v = thermometer(v(code), 79.5)
Bon_t04 on_t04 0 v = thermometer(v(code), 95.5)
Bon_t06 on_t06 0 v = thermometer(v(code), 111.5)
Bon_t13 on_t13 0 v = thermometer(v(code), 127.5)
Bon_t03 on_t03 0 v = thermometer(v(code), 143.5)
Bon_t11 on_t11 0 v = thermometer(v(code), 159.5)
Bon_t10 on_t10 0 v = thermometer(v(code), 175.5)
Bon_t14 on_t14 0 v = thermometer(v(code), 191.5)
Bon_t15 on_t15 0 v = thermometer(v(code), 207.5)
Bon_t12 on_t12 0 v = thermometer(v(code), 223.5)
Bon_t05 on_t05 0 v = thermometer(v(code), 239.5)

* binary segments
Bon_b3 on_b3 0 v = binary(v(code), 8)
Bon_b2 on_b2 0 v = binary(v(code), 4)
Bon_b1 on_b1 0 v = binary(v(code), 2)
Bon_b0 on_b0 0 v = binary(v(code), 1)

* base levels, a set bit steers its segment to OUTN so that V(OUTP) - V(OUTN) rises with the code
Bbp_t01 bp_t01 0 v = v(vdd) - {offset} - {drive} * v(on_t01)
Bbn_t01 bn_t01 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_t01))
Bbp_t02 bp_t02 0 v = v(vdd) - {offset} - {drive} * v(on_t02)
Bbn_t02 bn_t02 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_t02))
Bbp_t03 bp_t03 0 v = v(vdd) - {offset} - {drive} * v(on_t03)
Bbn_t03 bn_t03 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_t03))
Bbp_t04 bp_t04 0 v = v(vdd) - {offset} - {drive} * v(on_t04)
Bbn_t04 bn_t04 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_t04))
Bbp_t05 bp_t05 0 v = v(vdd) - {offset} - {drive} * v(on_t05)
Bbn_t05 bn_t05 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_t05))
Bbp_t06 bp_t06 0 v = v(vdd) - {offset} - {drive} * v(on_t06)
Bbn_t06 bn_t06 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_t06))
Bbp_t07 bp_t07 0 v = v(vdd) - {offset} - {drive} * v(on_t07)
Bbn_t07 bn_t07 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_t07))
Bbp_t08 bp_t08 0 v = v(vdd) - {offset} - {drive} * v(on_t08)
Bbn_t08 bn_t08 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_t08))
Bbp_t09 bp_t09 0 v = v(vdd) - {offset} - {drive} * v(on_t09)
Bbn_t09 bn_t09 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_t09))
Bbp_t10 bp_t10 0 v = v(vdd) - {offset} - {drive} * v(on_t10)
Bbn_t10 bn_t10 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_t10))
Bbp_t11 bp_t11 0 v = v(vdd) - {offset} - {drive} * v(on_t11)
Bbn_t11 bn_t11 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_t11))
Bbp_t12 bp_t12 0 v = v(vdd) - {offset} - {drive} * v(on_t12)
Bbn_t12 bn_t12 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_t12))
Bbp_t13 bp_t13 0 v = v(vdd) - {offset} - {drive} * v(on_t13)
Bbn_t13 bn_t13 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_t13))
Bbp_t14 bp_t14 0 v = v(vdd) - {offset} - {drive} * v(on_t14)
Bbn_t14 bn_t14 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_t14))
Bbp_t15 bp_t15 0 v = v(vdd) - {offset} - {drive} * v(on_t15)
Bbn_t15 bn_t15 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_t15))
Bbp_b3 bp_b3 0 v = v(vdd) - {offset} - {drive} * v(on_b3)
Bbn_b3 bn_b3 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_b3))
Bbp_b2 bp_b2 0 v = v(vdd) - {offset} - {drive} * v(on_b2)
Bbn_b2 bn_b2 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_b2))
Bbp_b1 bp_b1 0 v = v(vdd) - {offset} - {drive} * v(on_b1)
Bbn_b1 bn_b1 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_b1))
Bbp_b0 bp_b0 0 v = v(vdd) - {offset} - {drive} * v(on_b0)
Bbn_b0 bn_b0 0 v = v(vdd) - {offset} - {drive} * (1 - v(on_b0))
