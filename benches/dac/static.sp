static transfer of the dac core over all 256 codes in one dc sweep

.param iref=34.2u
.param unit=3.92u
.param offset=0.3
.param drive=0.3
.csparam unit={unit}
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

* supply current
* The kit's npn13G2 can land on a wrong solution in this sweep, which shows
* as a supply current that moves with the code. The run is failed on a
* measure that cannot succeed, since a control script has no exit status.
let spread = vecmax(supply) - vecmin(supply)
let spread_ua = 1e6 * spread
if spread > 0.05 * unit
  echo "the supply current spreads by $&spread_ua uA over the codes"
  meas dc spread_failed find v(outp) at=-1
  echo "idd_spread_ua = $&spread_failed"
else
  echo "idd_spread_ua = $&spread_ua"
end
let idd = 1e3 * vecmax(supply)
echo "idd_ma = $&idd"

* linearity against the end points
let lsb = (output[255] - output[0]) / 255
let dnl = (output[1,255] - output[0,254]) / lsb - 1
let inl = (output - output[0]) / lsb - codes
let dnl_low = vecmin(dnl)
let dnl_high = vecmax(dnl)
let inl_low = vecmin(inl)
let inl_high = vecmax(inl)
echo "dnl_lsb = $&dnl_low"
echo "dnl_lsb = $&dnl_high"
echo "inl_lsb = $&inl_low"
echo "inl_lsb = $&inl_high"
let inl_ok = vecmax(abs(inl)) <= 1
echo "inl_ok = $&inl_ok"
let lsb_mv = 1e3 * lsb
echo "lsb_mv = $&lsb_mv"

* midscale step, for the sizing record's comparison
let midscale = dnl[127]
echo "midscale_dnl_lsb = $&midscale"

* offset
let offset_pct = 100 * (output[0] + output[255]) / (output[255] - output[0])
echo "offset_pct = $&offset_pct"
.endc
.end
