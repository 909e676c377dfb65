static levels of the decoder at every code and switching skew at the thermometer steps

.param period=1n
.param edge=0.1n
* a 120 um line over the grounded shield, and the segment driver's input
.param route=13f
.param load=5f
* The supply is a node of the same name in the control section, so its value
* goes there as high.
.csparam high={vddd}
.csparam period={period}
.csparam edge={edge}

Vddd vddd 0 {vddd}

* code sources
* The dc sweep steps the code with the staircase at zero, and the transient
* runs the staircase with the code at zero. The staircase climbs through every
* step 16k - 1 to 16k and back down, two periods apart, with the binary bits
* toggling every period. Between integers of the MSB value its bits move
* linearly, so that every changing bit has the same edge.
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

Xdut d0 d1 d2 d3 d4 d5 d6 d7 off_t01 off_t02 off_t03 off_t04 off_t05 off_t06 off_t07 off_t08 off_t09 off_t10 off_t11 off_t12 off_t13 off_t14 off_t15 off_b3 off_b2 off_b1 off_b0 vddd 0 rdp_dac8_decoder

* route and driver of each line
Croute_t01 off_t01 0 {route}
Cload_t01 off_t01 0 {load}
Croute_t02 off_t02 0 {route}
Cload_t02 off_t02 0 {load}
Croute_t03 off_t03 0 {route}
Cload_t03 off_t03 0 {load}
Croute_t04 off_t04 0 {route}
Cload_t04 off_t04 0 {load}
Croute_t05 off_t05 0 {route}
Cload_t05 off_t05 0 {load}
Croute_t06 off_t06 0 {route}
Cload_t06 off_t06 0 {load}
Croute_t07 off_t07 0 {route}
Cload_t07 off_t07 0 {load}
Croute_t08 off_t08 0 {route}
Cload_t08 off_t08 0 {load}
Croute_t09 off_t09 0 {route}
Cload_t09 off_t09 0 {load}
Croute_t10 off_t10 0 {route}
Cload_t10 off_t10 0 {load}
Croute_t11 off_t11 0 {route}
Cload_t11 off_t11 0 {load}
Croute_t12 off_t12 0 {route}
Cload_t12 off_t12 0 {load}
Croute_t13 off_t13 0 {route}
Cload_t13 off_t13 0 {load}
Croute_t14 off_t14 0 {route}
Cload_t14 off_t14 0 {load}
Croute_t15 off_t15 0 {route}
Cload_t15 off_t15 0 {load}
Croute_b3 off_b3 0 {route}
Cload_b3 off_b3 0 {load}
Croute_b2 off_b2 0 {route}
Cload_b2 off_b2 0 {load}
Croute_b1 off_b1 0 {route}
Cload_b1 off_b1 0 {load}
Croute_b0 off_b0 0 {route}
Cload_b0 off_b0 0 {load}

.control
* logic at every code
* OFF is high while its segment is off.
dc vcode 0 255 1
let msb = floor((v(code) + 0.5) / 16)
let misses = vector(19)
let line = 0
foreach segment t02 t01 t07 t09 t08 t04 t06 t13 t03 t11 t10 t14 t15 t12 t05 b3 b2 b1 b0
  let line = line + 1
  if line < 16
    let expected = high * (msb lt line - 0.5)
  else
    let weight = 2 ^ (19 - line)
    let expected = high * (1 - floor((v(code) + 0.5) / weight) + 2 * floor((v(code) + 0.5) / (2 * weight)))
  end
  let misses[$&line - 1] = vecmax(abs(v(off_$segment) - expected))
end
let wrong = length(misses) * mean(misses gt 0.1 * high)
let level_pct = 100 * vecmax(misses) / high
echo "decoder_wrong_outputs = $&wrong"
echo "decoder_level_pct = $&level_pct"

* skew at the carries
* Line k switches at its own step, the binary segments at the midscale step,
* and every crossing is taken from the data edge's 50 % point. Held lines are
* watched outside their own two steps.
tran 20p 61n
let half = high / 2
let rising = vector(19)
let falling = vector(19)
let midscale_rising = vector(5)
let midscale_falling = vector(5)
let held = vector(15)
let midscale = 0
let line = 0
foreach segment t02 t01 t07 t09 t08 t04 t06 t13 t03 t11 t10 t14 t15 t12 t05 b3 b2 b1 b0
  let line = line + 1
  if line < 16
    let up = 2 * line * period + edge / 2
    let down = (61 - 2 * line) * period + edge / 2
  else
    let up = 16 * period + edge / 2
    let down = 45 * period + edge / 2
  end
  let up_end = up + period
  let down_end = down + period
  if line < 16
    meas tran off_up when v(off_$segment)=$&half fall=1 from=$&up to=$&up_end
    meas tran off_down when v(off_$segment)=$&half rise=1 from=$&down to=$&down_end
    let steady = (time lt up) + (time gt up_end) * (time lt down) + (time gt down_end)
    let set = (time gt up_end) * (time lt down)
    let held[$&line - 1] = vecmax(steady * abs(v(off_$segment) - high + high * set))
  else
    meas tran off_up when v(off_$segment)=$&half rise=1 from=$&up to=$&up_end
    meas tran off_down when v(off_$segment)=$&half fall=1 from=$&down to=$&down_end
  end
  let off_rising = 1e12 * (off_up - up)
  let off_falling = 1e12 * (off_down - down)
  echo "off_{$segment}_up_ps = $&off_rising"
  echo "off_{$segment}_down_ps = $&off_falling"
  let rising[$&line - 1] = off_rising
  let falling[$&line - 1] = off_falling
  if (line eq 8) | (line gt 15)
    let midscale_rising[$&midscale] = off_rising
    let midscale_falling[$&midscale] = off_falling
    let midscale = midscale + 1
  end
end

* The spread is taken within each direction, since the up and the down step
* never switch together.
let skew_up = vecmax(rising) - vecmin(rising)
let skew_down = vecmax(falling) - vecmin(falling)
let skew = skew_up + (skew_down - skew_up) * (skew_down gt skew_up)
let midscale_up = vecmax(midscale_rising) - vecmin(midscale_rising)
let midscale_down = vecmax(midscale_falling) - vecmin(midscale_falling)
let midscale_skew = midscale_up + (midscale_down - midscale_up) * (midscale_down gt midscale_up)
let delay = vecmax(rising) + (vecmax(falling) - vecmax(rising)) * (vecmax(falling) gt vecmax(rising))
let held_pct = 100 * vecmax(held) / high
echo "decoder_skew_ps = $&skew"
echo "midscale_skew_ps = $&midscale_skew"
echo "decoder_delay_ps = $&delay"
echo "decoder_held_pct = $&held_pct"
.endc
.end
