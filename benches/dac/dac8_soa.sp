largest npn13G2 collector-emitter and thin-oxide voltages over all codes with IREF running, and at the end codes with IREF at zero

.param iref=34.2u
.csparam iref={iref}

* integration as in the static bench
.option rshunt=1e12 method=gear maxord=1 trtol=100

Vdd vdd 0 {vdd}
Iref vdd iref {iref}

Xdut d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn vdd vddd 0 rdp_dac8

.include benches/dac/code_steps.sp

.control
let start = hold - edge
let stop = 256 * hold - edge
foreach current $&iref 0
  reset
  alter iref dc = $current

* every code with IREF running, one sample at the end of each hold
  if $current > 0
    tran $&hold $&stop $&start 1n
    linearize
    if length(time) <> 256
      echo "the transient gave no sample for every code"
      meas tran samples_failed find v(outp) at=-1
    end
  end

* With IREF at zero the drivers carry no current and every base sits at VDD
* whatever the code, so only the end codes are solved.
  if $current = 0
    dc vbase 0 255 255
    if length(v(base)) <> 2
      echo "the dc analysis gave no value for both end codes"
      meas dc samples_failed find v(outp) at=-1
    end
  end

* switch pairs
  let vce_max = vecmax(v(outp) - v(xdut.xcore.e_t01))
  foreach segment t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
    foreach output outp outn
      let vce = vecmax(v({$output}) - v(xdut.xcore.e_{$segment}))
      if vce > vce_max
        let vce_max = vce
      end
    end
  end
  echo "vce_max_v = $&vce_max"

* thin-oxide drains of the current path over VSS
  let vds_max = vecmax(abs(v(xdut.xcore.vb)))
  foreach net xdut.xcore.xbias.n1 xdut.xcore.d_t01 xdut.xcore.d_t02 xdut.xcore.d_t03 xdut.xcore.d_t04 xdut.xcore.d_t05 xdut.xcore.d_t06 xdut.xcore.d_t07 xdut.xcore.d_t08 xdut.xcore.d_t09 xdut.xcore.d_t10 xdut.xcore.d_t11 xdut.xcore.d_t12 xdut.xcore.d_t13 xdut.xcore.d_t14 xdut.xcore.d_t15 xdut.xcore.d_b3 xdut.xcore.d_b2 xdut.xcore.d_b1 xdut.xcore.d_b0
    let vds = vecmax(abs(v($net)))
    if vds > vds_max
      let vds_max = vds
    end
  end

* core drains over the unit gates
  foreach net xdut.xcore.xbias.n1 xdut.xcore.d_t01 xdut.xcore.d_t02 xdut.xcore.d_t03 xdut.xcore.d_t04 xdut.xcore.d_t05 xdut.xcore.d_t06 xdut.xcore.d_t07 xdut.xcore.d_t08 xdut.xcore.d_t09 xdut.xcore.d_t10 xdut.xcore.d_t11 xdut.xcore.d_t12 xdut.xcore.d_t13 xdut.xcore.d_t14 xdut.xcore.d_t15 xdut.xcore.d_b3 xdut.xcore.d_b2 xdut.xcore.d_b1 xdut.xcore.d_b0
    let vds = vecmax(abs(v($net) - v(xdut.xcore.vb)))
    if vds > vds_max
      let vds_max = vds
    end
  end
  echo "vds_lv_max_v = $&vds_max"
end
.endc
.end
