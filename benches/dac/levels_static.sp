static transfer of the dac core with the bench's base levels and with those of the whole dac's drivers

.param iref=34.2u
.param unit=3.92u
.param offset=0.3
.param drive=0.3
.param whole=1
.csparam unit={unit}
.csparam logic_high={vddd}
.option rshunt=1e12

* levels of each segment's two sides, in V below VDD
.param offset_p_t01=0.3 offset_n_t01=0.3 drive_p_t01=0.3 drive_n_t01=0.3
.param offset_p_t02=0.3 offset_n_t02=0.3 drive_p_t02=0.3 drive_n_t02=0.3
.param offset_p_t03=0.3 offset_n_t03=0.3 drive_p_t03=0.3 drive_n_t03=0.3
.param offset_p_t04=0.3 offset_n_t04=0.3 drive_p_t04=0.3 drive_n_t04=0.3
.param offset_p_t05=0.3 offset_n_t05=0.3 drive_p_t05=0.3 drive_n_t05=0.3
.param offset_p_t06=0.3 offset_n_t06=0.3 drive_p_t06=0.3 drive_n_t06=0.3
.param offset_p_t07=0.3 offset_n_t07=0.3 drive_p_t07=0.3 drive_n_t07=0.3
.param offset_p_t08=0.3 offset_n_t08=0.3 drive_p_t08=0.3 drive_n_t08=0.3
.param offset_p_t09=0.3 offset_n_t09=0.3 drive_p_t09=0.3 drive_n_t09=0.3
.param offset_p_t10=0.3 offset_n_t10=0.3 drive_p_t10=0.3 drive_n_t10=0.3
.param offset_p_t11=0.3 offset_n_t11=0.3 drive_p_t11=0.3 drive_n_t11=0.3
.param offset_p_t12=0.3 offset_n_t12=0.3 drive_p_t12=0.3 drive_n_t12=0.3
.param offset_p_t13=0.3 offset_n_t13=0.3 drive_p_t13=0.3 drive_n_t13=0.3
.param offset_p_t14=0.3 offset_n_t14=0.3 drive_p_t14=0.3 drive_n_t14=0.3
.param offset_p_t15=0.3 offset_n_t15=0.3 drive_p_t15=0.3 drive_n_t15=0.3
.param offset_p_b3=0.3 offset_n_b3=0.3 drive_p_b3=0.3 drive_n_b3=0.3
.param offset_p_b2=0.3 offset_n_b2=0.3 drive_p_b2=0.3 drive_n_b2=0.3
.param offset_p_b1=0.3 offset_n_b1=0.3 drive_p_b1=0.3 drive_n_b1=0.3
.param offset_p_b0=0.3 offset_n_b0=0.3 drive_p_b0=0.3 drive_n_b0=0.3

Vdd vdd 0 {vdd}
Iref vdd iref {iref}

* The deck is read three times, first with the whole DAC and then twice with
* the core alone, with the bench's levels and with the drivers' levels. The
* two core passes share one netlist and so one mismatch draw.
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
.nodeset v(iref)=1.33 v(outp)={vdd - 0.09} v(outn)={vdd}
Vdrv vdd idrv 0
Xdut sp_t01 sn_t01 sp_t02 sn_t02 sp_t03 sn_t03 sp_t04 sn_t04 sp_t05 sn_t05 sp_t06 sn_t06 sp_t07 sn_t07 sp_t08 sn_t08 sp_t09 sn_t09 sp_t10 sn_t10 sp_t11 sn_t11 sp_t12 sn_t12 sp_t13 sn_t13 sp_t14 sn_t14 sp_t15 sn_t15 sp_b3 sn_b3 sp_b2 sn_b2 sp_b1 sn_b1 sp_b0 sn_b0 outp outn iref idrv vdd 0 rdp_dac8_core

* each segment's levels less the bench's
* In a B source ngspice writes out {a - b} without parentheses, so each
* parameter stands in braces of its own.
Bshift_p_t01 bp_t01 sp_t01 v = {offset_p_t01} - {offset} + ({drive_p_t01} - {drive}) * v(on_t01)
Bshift_n_t01 bn_t01 sn_t01 v = {offset_n_t01} - {offset} + ({drive_n_t01} - {drive}) * (1 - v(on_t01))
Bshift_p_t02 bp_t02 sp_t02 v = {offset_p_t02} - {offset} + ({drive_p_t02} - {drive}) * v(on_t02)
Bshift_n_t02 bn_t02 sn_t02 v = {offset_n_t02} - {offset} + ({drive_n_t02} - {drive}) * (1 - v(on_t02))
Bshift_p_t03 bp_t03 sp_t03 v = {offset_p_t03} - {offset} + ({drive_p_t03} - {drive}) * v(on_t03)
Bshift_n_t03 bn_t03 sn_t03 v = {offset_n_t03} - {offset} + ({drive_n_t03} - {drive}) * (1 - v(on_t03))
Bshift_p_t04 bp_t04 sp_t04 v = {offset_p_t04} - {offset} + ({drive_p_t04} - {drive}) * v(on_t04)
Bshift_n_t04 bn_t04 sn_t04 v = {offset_n_t04} - {offset} + ({drive_n_t04} - {drive}) * (1 - v(on_t04))
Bshift_p_t05 bp_t05 sp_t05 v = {offset_p_t05} - {offset} + ({drive_p_t05} - {drive}) * v(on_t05)
Bshift_n_t05 bn_t05 sn_t05 v = {offset_n_t05} - {offset} + ({drive_n_t05} - {drive}) * (1 - v(on_t05))
Bshift_p_t06 bp_t06 sp_t06 v = {offset_p_t06} - {offset} + ({drive_p_t06} - {drive}) * v(on_t06)
Bshift_n_t06 bn_t06 sn_t06 v = {offset_n_t06} - {offset} + ({drive_n_t06} - {drive}) * (1 - v(on_t06))
Bshift_p_t07 bp_t07 sp_t07 v = {offset_p_t07} - {offset} + ({drive_p_t07} - {drive}) * v(on_t07)
Bshift_n_t07 bn_t07 sn_t07 v = {offset_n_t07} - {offset} + ({drive_n_t07} - {drive}) * (1 - v(on_t07))
Bshift_p_t08 bp_t08 sp_t08 v = {offset_p_t08} - {offset} + ({drive_p_t08} - {drive}) * v(on_t08)
Bshift_n_t08 bn_t08 sn_t08 v = {offset_n_t08} - {offset} + ({drive_n_t08} - {drive}) * (1 - v(on_t08))
Bshift_p_t09 bp_t09 sp_t09 v = {offset_p_t09} - {offset} + ({drive_p_t09} - {drive}) * v(on_t09)
Bshift_n_t09 bn_t09 sn_t09 v = {offset_n_t09} - {offset} + ({drive_n_t09} - {drive}) * (1 - v(on_t09))
Bshift_p_t10 bp_t10 sp_t10 v = {offset_p_t10} - {offset} + ({drive_p_t10} - {drive}) * v(on_t10)
Bshift_n_t10 bn_t10 sn_t10 v = {offset_n_t10} - {offset} + ({drive_n_t10} - {drive}) * (1 - v(on_t10))
Bshift_p_t11 bp_t11 sp_t11 v = {offset_p_t11} - {offset} + ({drive_p_t11} - {drive}) * v(on_t11)
Bshift_n_t11 bn_t11 sn_t11 v = {offset_n_t11} - {offset} + ({drive_n_t11} - {drive}) * (1 - v(on_t11))
Bshift_p_t12 bp_t12 sp_t12 v = {offset_p_t12} - {offset} + ({drive_p_t12} - {drive}) * v(on_t12)
Bshift_n_t12 bn_t12 sn_t12 v = {offset_n_t12} - {offset} + ({drive_n_t12} - {drive}) * (1 - v(on_t12))
Bshift_p_t13 bp_t13 sp_t13 v = {offset_p_t13} - {offset} + ({drive_p_t13} - {drive}) * v(on_t13)
Bshift_n_t13 bn_t13 sn_t13 v = {offset_n_t13} - {offset} + ({drive_n_t13} - {drive}) * (1 - v(on_t13))
Bshift_p_t14 bp_t14 sp_t14 v = {offset_p_t14} - {offset} + ({drive_p_t14} - {drive}) * v(on_t14)
Bshift_n_t14 bn_t14 sn_t14 v = {offset_n_t14} - {offset} + ({drive_n_t14} - {drive}) * (1 - v(on_t14))
Bshift_p_t15 bp_t15 sp_t15 v = {offset_p_t15} - {offset} + ({drive_p_t15} - {drive}) * v(on_t15)
Bshift_n_t15 bn_t15 sn_t15 v = {offset_n_t15} - {offset} + ({drive_n_t15} - {drive}) * (1 - v(on_t15))
Bshift_p_b3 bp_b3 sp_b3 v = {offset_p_b3} - {offset} + ({drive_p_b3} - {drive}) * v(on_b3)
Bshift_n_b3 bn_b3 sn_b3 v = {offset_n_b3} - {offset} + ({drive_n_b3} - {drive}) * (1 - v(on_b3))
Bshift_p_b2 bp_b2 sp_b2 v = {offset_p_b2} - {offset} + ({drive_p_b2} - {drive}) * v(on_b2)
Bshift_n_b2 bn_b2 sn_b2 v = {offset_n_b2} - {offset} + ({drive_n_b2} - {drive}) * (1 - v(on_b2))
Bshift_p_b1 bp_b1 sp_b1 v = {offset_p_b1} - {offset} + ({drive_p_b1} - {drive}) * v(on_b1)
Bshift_n_b1 bn_b1 sn_b1 v = {offset_n_b1} - {offset} + ({drive_n_b1} - {drive}) * (1 - v(on_b1))
Bshift_p_b0 bp_b0 sp_b0 v = {offset_p_b0} - {offset} + ({drive_p_b0} - {drive}) * v(on_b0)
Bshift_n_b0 bn_b0 sn_b0 v = {offset_n_b0} - {offset} + ({drive_n_b0} - {drive}) * (1 - v(on_b0))

.endif

.include benches/dac/code.sp
.include benches/dac/core_drive.sp

.control
* whole dac at code 0, every segment steered to OUTP
op
set all_off = $curplot

* whole dac at code 255, every segment steered to OUTN
foreach bit 7 6 5 4 3 2 1 0
  alter vd$bit dc = $&logic_high
end
op
set all_on = $curplot

* core with the bench's levels and then with the drivers'
alterparam whole = 0
foreach pass 0 1
  if $pass = 1
    foreach segment t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
      let offset_p = {$all_off}.v(vdd) - {$all_off}.v(xdac.bp_$segment)
      let offset_n = {$all_on}.v(vdd) - {$all_on}.v(xdac.bn_$segment)
      let drive_p = {$all_off}.v(xdac.bp_$segment) - {$all_on}.v(xdac.bp_$segment)
      let drive_n = {$all_on}.v(xdac.bn_$segment) - {$all_off}.v(xdac.bn_$segment)
      alterparam offset_p_$segment = $&offset_p
      alterparam offset_n_$segment = $&offset_n
      alterparam drive_p_$segment = $&drive_p
      alterparam drive_n_$segment = $&drive_n
    end
  end
  reset
  dc vcode 0 255 0.125
  if length(v(code)) < 2041
    echo "the sweep stopped before the last code"
    meas dc sweep_failed find v(outp) at=-1
  end
  let swept = v(outp) - v(outn)
  let swept_supply = -i(vdd)
  let codes = vector(256)
  let output = vector(256)
  let supply = vector(256)
  foreach code $&codes
    let output[$code] = swept[8 * $code]
    let supply[$code] = swept_supply[8 * $code]
  end
  let spread = vecmax(supply) - vecmin(supply)
  if spread > 0.05 * unit
    let spread_ua = 1e6 * spread
    echo "the supply current spreads by $&spread_ua uA over the codes"
    meas dc spread_failed find v(outp) at=-1
  end
  let lsb = (output[255] - output[0]) / 255
  let dnl = (output[1,255] - output[0,254]) / lsb - 1
  let inl = (output - output[0]) / lsb - codes
  let offset_pct = 100 * (output[0] + output[255]) / (output[255] - output[0])
  if $pass = 0
    set bench_plot = $curplot
    let bench_midscale = dnl[127]
    echo "bench_midscale_dnl_lsb = $&bench_midscale"
    echo "bench_offset_pct = $&offset_pct"
  end
end

* linearity with the drivers' levels
let dnl_low = vecmin(dnl)
let dnl_high = vecmax(dnl)
let inl_low = vecmin(inl)
let inl_high = vecmax(inl)
echo "dnl_lsb = $&dnl_low"
echo "dnl_lsb = $&dnl_high"
echo "inl_lsb = $&inl_low"
echo "inl_lsb = $&inl_high"
echo "offset_pct = $&offset_pct"

* change from the bench's levels
* The largest change over the codes bounds the change of the largest figure.
let dnl_change = vecmax(abs(dnl - {$bench_plot}.dnl))
let inl_change = vecmax(abs(inl - {$bench_plot}.inl))
let largest_dnl_change = vecmax(abs(dnl)) - vecmax(abs({$bench_plot}.dnl))
let largest_inl_change = vecmax(abs(inl)) - vecmax(abs({$bench_plot}.inl))
let offset_change = offset_pct - {$bench_plot}.offset_pct
echo "dnl_change_lsb = $&dnl_change"
echo "inl_change_lsb = $&inl_change"
echo "largest_dnl_change_lsb = $&largest_dnl_change"
echo "largest_inl_change_lsb = $&largest_inl_change"
echo "offset_change_pct = $&offset_change"
.endc
.end
