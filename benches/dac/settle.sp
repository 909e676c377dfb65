midscale carry steps of the dac, 127 to 128 and back, with 100 ps data edges

.param iref=34.2u
* a 120 um decoder line over the grounded shield
.param route=13f
.option rshunt=1e12

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdd iref {iref}

* code 0, 255, 127, 128 and 127 again, each edge 100 ps long
Vd7 d7 0 pwl(0 0 40n 0 40.1n {vddd} 80n {vddd} 80.1n 0 130n 0 130.1n {vddd} 180n {vddd} 180.1n 0)
Vd6 d6 0 pwl(0 0 40n 0 40.1n {vddd} 130n {vddd} 130.1n 0 180n 0 180.1n {vddd})
Vd5 d5 0 pwl(0 0 40n 0 40.1n {vddd} 130n {vddd} 130.1n 0 180n 0 180.1n {vddd})
Vd4 d4 0 pwl(0 0 40n 0 40.1n {vddd} 130n {vddd} 130.1n 0 180n 0 180.1n {vddd})
Vd3 d3 0 pwl(0 0 40n 0 40.1n {vddd} 130n {vddd} 130.1n 0 180n 0 180.1n {vddd})
Vd2 d2 0 pwl(0 0 40n 0 40.1n {vddd} 130n {vddd} 130.1n 0 180n 0 180.1n {vddd})
Vd1 d1 0 pwl(0 0 40n 0 40.1n {vddd} 130n {vddd} 130.1n 0 180n 0 180.1n {vddd})
Vd0 d0 0 pwl(0 0 40n 0 40.1n {vddd} 130n {vddd} 130.1n 0 180n 0 180.1n {vddd})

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

* time points every 10 ps for 2 ns after each carry edge
* The base crossings and the glitch moved by up to 7 ps and 23 % with the
* solver's own steps of up to 100 ps. Each corner of these pulses is a
* breakpoint that the solver must land on.
Vgrid_up grid_up 0 pulse(0 1 130n 10p 10p 10p 30p 67)
Rgrid_up grid_up 0 1k
Vgrid_down grid_down 0 pulse(0 1 180n 10p 10p 10p 30p 67)
Rgrid_down grid_down 0 1k

.control
tran 1p 230n 0 100p
let output = v(outp) - v(outn)

* end points of the code range
meas tran code0 find output at=39n
meas tran code255 find output at=79n
let lsb = (code255 - code0) / 255
let lsb_mv = 1e3 * lsb
echo "lsb_mv = $&lsb_mv"

* both carry steps, from the 50 % point of the data edge
* The error is resampled to the 1 ps step of the tran line before it is
* integrated, because the integral of its absolute value on the solver's
* coarse points overstates each zero crossing.
foreach edge 130 180
  let start = $edge * 1e-9 + 50e-12
  let stop = $edge * 1e-9 + 49e-9
  meas tran final find output at=$&stop
  let error = abs(output - final)
  let band = 0.5 * lsb
  meas tran exit when error=$&band cross=last from=$&start to=$&stop
  let settle_ns = 1e9 * (exit - start)
  echo "settle_ns = $&settle_ns"
  let signed_error = output - final
  set from = "$&start"
  let window = start + 25e-9
  set to = "$&window"
  linearize signed_error
  let fine_error = abs(signed_error)
  meas tran area integ fine_error from=$from to=$to
  let glitch_pvs = 1e12 * area
  echo "glitch_pvs = $&glitch_pvs"
  setplot tran1
end

* bases of the segments that switch at the carry
* Each segment's bases cross where its pair carries half of the current. The
* skew is the spread of those crossings at one step, and the excursions are
* the largest movements of a base outside the span between its two levels.
let switching_mv = 0
let held_mv = 0
foreach edge 130 180
  let start = $edge * 1e-9 + 50e-12
  let late = start + 5e-9
  let first = 1
  foreach segment t13 b3 b2 b1 b0
    let difference = v(xdut.bp_{$segment}) - v(xdut.bn_{$segment})
    meas tran crossing when difference=0 cross=1 from=$&start to=$&late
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
    foreach side bp bn
      let base = v(xdut.{$side}_{$segment})
      meas tran before find base at=$&start
      meas tran after find base at=$&late
      meas tran highest max base from=$&start to=$&late
      meas tran lowest min base from=$&start to=$&late
      let move = 1e3 * max(highest - max(before, after), min(before, after) - lowest)
      if move > switching_mv
        let switching_mv = move
      end
    end
  end
  let skew_ps = 1e12 * (latest - earliest)
  echo "skew_ps = $&skew_ps"
  foreach segment t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t14 t15
    foreach side bp bn
      let base = v(xdut.{$side}_{$segment})
      meas tran before find base at=$&start
      meas tran highest max base from=$&start to=$&late
      meas tran lowest min base from=$&start to=$&late
      let move = 1e3 * max(highest - before, before - lowest)
      if move > held_mv
        let held_mv = move
      end
    end
  end
end
echo "base_switching_mv = $&switching_mv"
echo "base_held_mv = $&held_mv"

* switch pairs during both steps
let vce_max = 0
foreach segment t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
  foreach side outp outn
    let vce = v({$side}) - v(xdut.xcore.e_{$segment})
    meas tran peak max vce from=129n to=229n
    if peak > vce_max
      let vce_max = peak
    end
  end
end
echo "vce_max_v = $&vce_max"
.endc
.end
