base crossings of the whole dac at every carry 16k - 1 to 16k and back

.param period=2.5n
.param edge=0.1n
.param iref=34.2u
* a 120 um decoder line over the grounded shield
.param route=13f
.csparam period={period}
.csparam edge={edge}
.option rshunt=1e12

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref {iref}

* code sources
* The staircase climbs through every step 16k - 1 to 16k and back down, two
* periods apart, with the binary bits toggling every period, as in the
* decoder bench.
.func bit(x, weight) {floor((x + 0.5) / weight) - 2 * floor((x + 0.5) / (2 * weight))}
.func ramp(x, weight) {(1 - x + floor(x)) * bit(floor(x), weight) + (x - floor(x)) * bit(floor(x) + 1, weight)}
Vcode code 0 dc 0
Vlsb lsb 0 dc 0 pulse(0 1 {period} {edge} {edge} {period - edge} {2 * period})
Vmsb msb 0 dc 0 pwl(0 0
+ {2*period} 0 {2*period+edge} 1 {4*period} 1 {4*period+edge} 2 {6*period} 2 {6*period+edge} 3 {8*period} 3 {8*period+edge} 4
+ {10*period} 4 {10*period+edge} 5 {12*period} 5 {12*period+edge} 6 {14*period} 6 {14*period+edge} 7 {16*period} 7 {16*period+edge} 8
+ {18*period} 8 {18*period+edge} 9 {20*period} 9 {20*period+edge} 10 {22*period} 10 {22*period+edge} 11 {24*period} 11 {24*period+edge} 12
+ {26*period} 12 {26*period+edge} 13 {28*period} 13 {28*period+edge} 14 {30*period} 14 {30*period+edge} 15 {31*period} 15 {31*period+edge} 14
+ {33*period} 14 {33*period+edge} 13 {35*period} 13 {35*period+edge} 12 {37*period} 12 {37*period+edge} 11 {39*period} 11 {39*period+edge} 10
+ {41*period} 10 {41*period+edge} 9 {43*period} 9 {43*period+edge} 8 {45*period} 8 {45*period+edge} 7 {47*period} 7 {47*period+edge} 6
+ {49*period} 6 {49*period+edge} 5 {51*period} 5 {51*period+edge} 4 {53*period} 4 {53*period+edge} 3 {55*period} 3 {55*period+edge} 2
+ {57*period} 2 {57*period+edge} 1 {59*period} 1 {59*period+edge} 0)

Bd0 d0 0 v = {vddd} * (bit(v(code), 1) + v(lsb))
Bd1 d1 0 v = {vddd} * (bit(v(code), 2) + v(lsb))
Bd2 d2 0 v = {vddd} * (bit(v(code), 4) + v(lsb))
Bd3 d3 0 v = {vddd} * (bit(v(code), 8) + v(lsb))
Bd4 d4 0 v = {vddd} * (bit(v(code), 16) + ramp(v(msb), 1))
Bd5 d5 0 v = {vddd} * (bit(v(code), 32) + ramp(v(msb), 2))
Bd6 d6 0 v = {vddd} * (bit(v(code), 64) + ramp(v(msb), 4))
Bd7 d7 0 v = {vddd} * (bit(v(code), 128) + ramp(v(msb), 8))

Xdut d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn vdd vddd 0 rdp_dac8

* route of each decoder line to its driver
Croute_t01 xdut.off_t01 0 {route}
Croute_t02 xdut.off_t02 0 {route}
Croute_t03 xdut.off_t03 0 {route}
Croute_t04 xdut.off_t04 0 {route}
Croute_t05 xdut.off_t05 0 {route}
Croute_t06 xdut.off_t06 0 {route}
Croute_t07 xdut.off_t07 0 {route}
Croute_t08 xdut.off_t08 0 {route}
Croute_t09 xdut.off_t09 0 {route}
Croute_t10 xdut.off_t10 0 {route}
Croute_t11 xdut.off_t11 0 {route}
Croute_t12 xdut.off_t12 0 {route}
Croute_t13 xdut.off_t13 0 {route}
Croute_t14 xdut.off_t14 0 {route}
Croute_t15 xdut.off_t15 0 {route}
Croute_b3 xdut.off_b3 0 {route}
Croute_b2 xdut.off_b2 0 {route}
Croute_b1 xdut.off_b1 0 {route}
Croute_b0 xdut.off_b0 0 {route}

.control
* Every step is 10 ps at most, since a crossing read on coarser points moved
* by several picoseconds.
tran 1p 155n 0 10p

* At line k's two steps, the spread of the base crossings of its segment and
* of the four binary segments, each from the data edge's 50 % point
let rising = vector(15)
let falling = vector(15)
let line = 0
foreach segment t02 t01 t07 t09 t08 t04 t06 t13 t03 t11 t10 t14 t15 t12 t05
  let up = 2 * (line + 1) * period + edge / 2
  let down = (61 - 2 * (line + 1)) * period + edge / 2
  let step = 0
  foreach start $&up $&down
    let late = $start + 2e-9
    let first = 1
    foreach crossing_segment $segment b3 b2 b1 b0
      let difference = v(xdut.bp_{$crossing_segment}) - v(xdut.bn_{$crossing_segment})
      meas tran crossing when difference=0 cross=1 from=$start to=$&late
      if first
        let earliest = crossing
        let latest = crossing
        let first = 0
      end
      if crossing < earliest
        let earliest = crossing
      end
      if crossing > latest
        let latest = crossing
      end
    end
    let spread = 1e12 * (latest - earliest)
    if step eq 0
      let rising[$&line] = spread
    else
      let falling[$&line] = spread
    end
    let step = step + 1
  end
  let line = line + 1
end

let skew_up = vecmax(rising)
let skew_down = vecmax(falling)
echo "skew_ps = $&skew_up"
echo "skew_ps = $&skew_down"
.endc
.end
