base-emitter drops of the follower and tail pair under the DAC output

.param swing=0.4
.param degeneration=0.4
.csparam swing={swing}
.csparam degeneration={degeneration}

Vdd vdd 0 {vdd}
Vout out 0 {vdd - swing}

* hold the pair's collector at its base, since at VDD its Vce would pass BVceo
.subckt stack vdd out bias=100u
XQfollower vdd out shifted 0 npn13G2 Nx=1
Ifollower shifted 0 {bias}
Ecollector collector 0 shifted 0 1
XQpair collector shifted tail 0 npn13G2 Nx=1
Itail tail 0 {bias}
.ends

X100u vdd out stack bias=100u
X300u vdd out stack bias=300u

.control
op
foreach bias 100u 300u
  let follower = v(out) - v(x{$bias}.shifted)
  let pair = v(x{$bias}.shifted) - v(x{$bias}.tail)
  let headroom = v(vdd) - swing - follower - pair - degeneration
  echo vbe_follower_v = $&follower
  echo vbe_pair_v = $&pair
  echo headroom_v = $&headroom
end
.endc
.end
