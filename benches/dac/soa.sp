largest npn13G2 collector-emitter and thin-oxide voltages over all codes, with IREF running and at zero

.param iref=34.2u
.param offset=0.3
.param drive=0.3
.csparam iref={iref}
.option rshunt=1e12

* Some mismatch samples find no operating point at code 0 from zero, so the
* pins start near that code's solution.
.nodeset v(iref)=1.33 v(outp)={vdd - 0.09} v(outn)={vdd}

Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Vdrv vdd idrv 0

Xdut bp_t01 bn_t01 bp_t02 bn_t02 bp_t03 bn_t03 bp_t04 bn_t04 bp_t05 bn_t05 bp_t06 bn_t06 bp_t07 bn_t07 bp_t08 bn_t08 bp_t09 bn_t09 bp_t10 bn_t10 bp_t11 bn_t11 bp_t12 bn_t12 bp_t13 bn_t13 bp_t14 bn_t14 bp_t15 bn_t15 bp_b3 bn_b3 bp_b2 bn_b2 bp_b1 bn_b1 bp_b0 bn_b0 outp outn iref idrv vdd 0 rdp_dac8_core

.include benches/dac/code.sp
.include benches/dac/core_drive.sp

.control
* Each pass starts from the netlist, since an operating point from the end of
* the first sweep once failed at fast, -40 C and 2.375 V with IREF at zero.
foreach current $&iref 0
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
