* code source
* Each bit of the counter is a pulse source, so that every step of the code is
* a breakpoint of the transient and no time step spans one. The code climbs
* from 0 to 255 and holds each value for one hold. The base value of Vbase sets
* the code for operating points and dc analyses.
.param hold=5n
.param edge=0.2n
.csparam hold={hold}
.csparam edge={edge}
Vcount0 count0 0 pulse(0 1 {hold - edge} {edge} {edge} {hold - edge} {2 * hold})
Vcount1 count1 0 pulse(0 1 {2 * hold - edge} {edge} {edge} {2 * hold - edge} {4 * hold})
Vcount2 count2 0 pulse(0 1 {4 * hold - edge} {edge} {edge} {4 * hold - edge} {8 * hold})
Vcount3 count3 0 pulse(0 1 {8 * hold - edge} {edge} {edge} {8 * hold - edge} {16 * hold})
Vcount4 count4 0 pulse(0 1 {16 * hold - edge} {edge} {edge} {16 * hold - edge} {32 * hold})
Vcount5 count5 0 pulse(0 1 {32 * hold - edge} {edge} {edge} {32 * hold - edge} {64 * hold})
Vcount6 count6 0 pulse(0 1 {64 * hold - edge} {edge} {edge} {64 * hold - edge} {128 * hold})
Vcount7 count7 0 pulse(0 1 {128 * hold - edge} {edge} {edge} {128 * hold - edge} {256 * hold})
Vbase base 0 0
Bcode code 0 v = v(base) + v(count0) + 2 * v(count1) + 4 * v(count2) + 8 * v(count3) + 16 * v(count4) + 32 * v(count5) + 64 * v(count6) + 128 * v(count7)

* data bits on VDDD
* Between two codes every changing bit moves linearly with the code, so all
* its edges are alike.
.func bit(x, weight) {floor((x + 0.5) / weight) - 2 * floor((x + 0.5) / (2 * weight))}
.func ramp(x, weight) {(1 - x + floor(x)) * bit(floor(x), weight) + (x - floor(x)) * bit(floor(x) + 1, weight)}
Vddd vddd 0 {vddd}
Bd7 d7 0 v = v(vddd) * ramp(v(code), 128)
Bd6 d6 0 v = v(vddd) * ramp(v(code), 64)
Bd5 d5 0 v = v(vddd) * ramp(v(code), 32)
Bd4 d4 0 v = v(vddd) * ramp(v(code), 16)
Bd3 d3 0 v = v(vddd) * ramp(v(code), 8)
Bd2 d2 0 v = v(vddd) * ramp(v(code), 4)
Bd1 d1 0 v = v(vddd) * ramp(v(code), 2)
Bd0 d0 0 v = v(vddd) * ramp(v(code), 1)
