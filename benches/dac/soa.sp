largest npn13G2 collector-emitter and thin-oxide voltages of the whole dac at four codes and of its core over all codes, with IREF running and at zero

.param iref=34.2u
.param offset=0.3
.param drive=0.3
.param whole=1
* The control script sees the reference current as reference, since a
* vector named iref reads as that node's voltage once an analysis has run.
.csparam reference={iref}
.csparam logic_high={vddd}
.option rshunt=1e12

Vdd vdd 0 {vdd}
Iref vdd iref {iref}

* The deck is read twice, first with the whole DAC and then with the core
* alone, as in the static bench.
.if (whole == 1)

* whole dac
Vddd vddd 0 {vddd}
Vd7 d7 0 0
Vd6 d6 0 0
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Xdac d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn vdd vddd 0 rdp_dac8

.else

* core with its bases driven from the bench
* Some mismatch samples find no operating point at code 0 from zero, so the
* pins start near that code's solution.
.nodeset v(iref)=1.33 v(outp)={vdd - 0.09} v(outn)={vdd}
Vdrv vdd idrv 0
Xdut bp_t01 bn_t01 bp_t02 bn_t02 bp_t03 bn_t03 bp_t04 bn_t04 bp_t05 bn_t05 bp_t06 bn_t06 bp_t07 bn_t07 bp_t08 bn_t08 bp_t09 bn_t09 bp_t10 bn_t10 bp_t11 bn_t11 bp_t12 bn_t12 bp_t13 bn_t13 bp_t14 bn_t14 bp_t15 bn_t15 bp_b3 bn_b3 bp_b2 bn_b2 bp_b1 bn_b1 bp_b0 bn_b0 outp outn iref idrv vdd 0 rdp_dac8_core

.endif

.include benches/dac/code.sp
.include benches/dac/core_drive.sp

.control
* whole dac
* An output carries no current at an end code, so every off switch sees its
* collector at VDD at code 0 or 255, and every driver is in both states. Each
* operating point opens a plot of its own, so the worst values are kept in
* variables, which every plot sees.
foreach current $&reference 0
  alter iref dc = $current
  set vce_max = 0
  set vds_max = 0
  foreach code 0 127 128 255
    let bits = $code
    foreach bit 7 6 5 4 3 2 1 0
      let weight = 2 ^ $bit
      let level = floor(bits / weight)
      let bits = bits - level * weight
      let data = level * logic_high
      alter vd$bit dc = $&data
    end
    op

* switch pairs
    foreach segment t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
      foreach output outp outn
        let vce = v({$output}) - v(xdac.xcore.e_{$segment})
        if vce > $vce_max
          set vce_max = "$&vce"
        end
      end
    end

* thin-oxide devices of the core over VSS and the unit gates
    let vds = abs(v(xdac.xcore.vb))
    if vds > $vds_max
      set vds_max = "$&vds"
    end
    foreach net xbias.n1 d_t01 d_t02 d_t03 d_t04 d_t05 d_t06 d_t07 d_t08 d_t09 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15 d_b3 d_b2 d_b1 d_b0
      let vds = abs(v(xdac.xcore.$net))
      if vds > $vds_max
        set vds_max = "$&vds"
      end
      let vds = abs(v(xdac.xcore.$net) - v(xdac.xcore.vb))
      if vds > $vds_max
        set vds_max = "$&vds"
      end
    end

* driver tails and their bias diode
    let vds = abs(v(xdac.vbd))
    if vds > $vds_max
      set vds_max = "$&vds"
    end
    foreach segment t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
      let vds = abs(v(xdac.xdriver_{$segment}.tail))
      if vds > $vds_max
        set vds_max = "$&vds"
      end
      let vds = abs(v(xdac.xdriver_{$segment}.tail) - v(xdac.vbd))
      if vds > $vds_max
        set vds_max = "$&vds"
      end
    end
  end
  echo "vce_max_v = $vce_max"
  echo "vds_lv_max_v = $vds_max"
end

* core over all codes
* Each pass starts from the netlist, since an operating point from the end of
* the first sweep once failed at fast, -40 C and 2.375 V with IREF at zero.
alterparam whole = 0
foreach current $&reference 0
  reset
  alter iref dc = $current
  dc vcode 0 255 0.125
  if length(v(code)) < 2041
    echo "the sweep stopped before the last code"
    meas dc sweep_failed find v(outp) at=-1
  end

* integer codes only, since a pair driven halfway holds its emitters lower
* than either of its static states
  let codes = vector(256)
  let integer = 0 * v(code)
  foreach code $&codes
    let integer[8 * $code] = 1
  end

* switch pairs
  let vce_max = vecmax(integer * (v(outp) - v(xdut.e_t01)))
  foreach segment t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
    foreach output outp outn
      let vce = vecmax(integer * (v({$output}) - v(xdut.e_{$segment})))
      if vce > vce_max
        let vce_max = vce
      end
    end
  end
  echo "vce_max_v = $&vce_max"

* thin-oxide devices, units and mirror with their sources and bulks on VSS
  let vds_max = vecmax(integer * abs(v(xdut.vb)))
  foreach net xdut.xbias.n1 xdut.d_t01 xdut.d_t02 xdut.d_t03 xdut.d_t04 xdut.d_t05 xdut.d_t06 xdut.d_t07 xdut.d_t08 xdut.d_t09 xdut.d_t10 xdut.d_t11 xdut.d_t12 xdut.d_t13 xdut.d_t14 xdut.d_t15 xdut.d_b3 xdut.d_b2 xdut.d_b1 xdut.d_b0
    let vds = vecmax(integer * abs(v($net)))
    if vds > vds_max
      let vds_max = vds
    end
    let vds = vecmax(integer * abs(v($net) - v(xdut.vb)))
    if vds > vds_max
      let vds_max = vds
    end
  end
  echo "vds_lv_max_v = $&vds_max"
end
.endc
.end
