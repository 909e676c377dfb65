* code source
* The code moves from one value to the next in eight steps of the dc sweep, and
* the drive follows it linearly. A whole 0.3 V step of the switch bases is more
* than Newton's method takes from the previous solution at -40 C, and gmin
* stepping then settles on wrong solutions. The benches read the integer codes
* only.
Vcode code 0 0

* The solver returns the code a hair off an integer, where floor() would flip
* between two codes, so the whole code is taken 1/16 above and the bits half
* a code above. The functions stay inline, since nodes for the whole code and
* its fraction lag the code by one Newton step and break the sweep at 125 C.
.func whole(x) {floor(x + 0.0625)}
.func part(x) {x - whole(x)}
.func bit(x, weight) {floor((x + 0.5) / weight) - 2 * floor((x + 0.5) / (2 * weight))}
.func binary(x, weight) {(1 - part(x)) * bit(whole(x), weight) + part(x) * bit(whole(x) + 1, weight)}
