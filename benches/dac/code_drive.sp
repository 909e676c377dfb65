* code source
* The code moves from one value to the next in eight steps of the dc sweep, and
* the data bits follow it linearly. A whole step of the switch bases at once is
* more than Newton's method takes from the previous solution at -40 C, and
* gmin stepping then settles on wrong solutions. The benches read the integer
* codes only.
Vcode code 0 0

* The solver returns the code a hair off an integer, where floor() would flip
* between two codes, so the whole code is taken 1/16 above and the bits half
* a code above. The functions stay inline, since nodes for the whole code and
* its fraction lag the code by one Newton step and break the sweep at 125 C.
.func whole(x) {floor(x + 0.0625)}
.func part(x) {x - whole(x)}
.func bit(x, weight) {floor((x + 0.5) / weight) - 2 * floor((x + 0.5) / (2 * weight))}
.func binary(x, weight) {(1 - part(x)) * bit(whole(x), weight) + part(x) * bit(whole(x) + 1, weight)}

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
