Rotator stack budget under the DAC output at its two end codes

.param full_scale=1m
.param follower_current=100u
.param tail_current=300u
.param degeneration=0.15
.param modulator_drop=0.25
.param lo_offset=0.2
.param lo_swing=0.3

* rppd lengths at the typical sheet resistance
* A side is L / (W + 6 nm) squares of 260 ohm, plus 35 um ohm over W at either
* end.
.param emitter_length={(2 * degeneration / tail_current - 70u / 2u) * 2.006u / 260}
.param modulator_length={(2 * modulator_drop / tail_current - 70u / 2u) * 2.006u / 260}

* The kit's npn13G2 self-heating leaves the op without a solution at slow,
* 2.625 V and 125 C unless every node has a path to ground.
.option rshunt=1e12

Vdd vdd 0 {vdd}
Vlo_high lo_high 0 {vdd - lo_offset}
Vlo_low lo_low 0 {vdd - lo_offset - lo_swing}

* bias diodes
Ifollower_bias vdd follower_gate {follower_current}
XMfollower_bias follower_gate follower_gate 0 0 sg13_hv_nmos w=10u l=2u ng=2
Itail_bias vdd tail_gate {tail_current}
XMtail_bias tail_gate tail_gate 0 0 sg13_hv_nmos w=60u l=2u ng=12

.subckt stack vdd follower_gate tail_gate lo_high lo_low code=0

* DAC output on the drawn loads
Xload vdd outp vdd outn 0 rdp_dac_load
Idacp outp 0 {full_scale * code / 255}
Idacn outn 0 {full_scale * (255 - code) / 255}

* followers
XQfollowerp vdd outp basep 0 npn13G2 Nx=1
XQfollowern vdd outn basen 0 npn13G2 Nx=1
XMsinkp basep follower_gate 0 0 sg13_hv_nmos w=10u l=2u ng=2
XMsinkn basen follower_gate 0 0 sg13_hv_nmos w=10u l=2u ng=2

* degenerated tail pair
XQpairp collectorp basep emitterp 0 npn13G2 Nx=1
XQpairn collectorn basen emittern 0 npn13G2 Nx=1
XRemitterp emitterp tail 0 rppd w=2u l={emitter_length}
XRemittern emittern tail 0 rppd w=2u l={emitter_length}
XMtail tail tail_gate 0 0 sg13_hv_nmos w=60u l=2u ng=12

* LO quad, switched to lo_high
XQquadp modulatorp lo_high collectorp 0 npn13G2 Nx=1
XQquadp_off modulatorn lo_low collectorp 0 npn13G2 Nx=1
XQquadn modulatorn lo_high collectorn 0 npn13G2 Nx=1
XQquadn_off modulatorp lo_low collectorn 0 npn13G2 Nx=1
XRmodulatorp vdd modulatorp 0 rppd w=2u l={modulator_length}
XRmodulatorn vdd modulatorn 0 rppd w=2u l={modulator_length}
.ends

X0 vdd follower_gate tail_gate lo_high lo_low stack code=0
X255 vdd follower_gate tail_gate lo_high lo_low stack code=255

.control
op
let vce_max = 0
foreach code 0 255
  foreach side p n
    let vce = v(vdd) - v(x{$code}.base{$side})
    echo "follower_vce_v = $&vce"
    if vce > vce_max
      let vce_max = vce
    end

    let vce = v(x{$code}.collector{$side}) - v(x{$code}.emitter{$side})
    echo "pair_vce_v = $&vce"
    if vce > vce_max
      let vce_max = vce
    end

    let vce = v(x{$code}.modulator{$side}) - v(x{$code}.collector{$side})
    echo "quad_vce_v = $&vce"
    if vce > vce_max
      let vce_max = vce
    end

    let margin = v(x{$code}.base{$side}) - @n.x{$code}.xmsink{$side}.nsg13_hv_nmos[vdss]
    echo "sink_margin_v = $&margin"
  end

  * the quad's off devices count only in vce_max
  let vce = v(x{$code}.modulatorn) - v(x{$code}.collectorp)
  if vce > vce_max
    let vce_max = vce
  end
  let vce = v(x{$code}.modulatorp) - v(x{$code}.collectorn)
  if vce > vce_max
    let vce_max = vce
  end

  let margin = v(x{$code}.tail) - @n.x{$code}.xmtail.nsg13_hv_nmos[vdss]
  echo "tail_margin_v = $&margin"
end
echo "vce_max_v = $&vce_max"
.endc
.end
