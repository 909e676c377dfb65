midscale carry steps of the dac, 127 to 128 and back, with 100 ps data edges

.param iref=34.2u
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

.control
tran 10p 230n 0 100p
let output = v(outp) - v(outn)

* end points of the code range
meas tran code0 find output at=39n
meas tran code255 find output at=79n
let lsb = (code255 - code0) / 255
let lsb_mv = 1e3 * lsb
echo "lsb_mv = $&lsb_mv"

* both carry steps, from the 50 % point of the data edge
foreach edge 130 180
  let start = $edge * 1e-9 + 50e-12
  let stop = $edge * 1e-9 + 49e-9
  meas tran final find output at=$&stop
  let error = abs(output - final)
  let band = 0.5 * lsb
  meas tran exit when error=$&band cross=last from=$&start to=$&stop
  let settle_ns = 1e9 * (exit - start)
  echo "settle_ns = $&settle_ns"
  let window = start + 25e-9
  meas tran area integ error from=$&start to=$&window
  let glitch_pvs = 1e12 * area
  echo "glitch_pvs = $&glitch_pvs"
end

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
