static transfer of the dac core over all 256 codes in one dc sweep

.param iref=31.4u
.param unit=3.92u
.param offset=0.3
.param drive=0.3
.csparam unit={unit}
.option rshunt=1e12

* Some mismatch samples find no operating point at code 0 from zero, so the
* pins start near that code's solution.
.nodeset v(iref)=1.33 v(outp)={vdd - 0.09} v(outn)={vdd}

Vdd vdd 0 {vdd}
Vcode code 0 0
Iref vdd iref {iref}
Vdrv vdd idrv 0

Xdut bp_t01 bn_t01 bp_t02 bn_t02 bp_t03 bn_t03 bp_t04 bn_t04 bp_t05 bn_t05 bp_t06 bn_t06 bp_t07 bn_t07 bp_t08 bn_t08 bp_t09 bn_t09 bp_t10 bn_t10 bp_t11 bn_t11 bp_t12 bn_t12 bp_t13 bn_t13 bp_t14 bn_t14 bp_t15 bn_t15 bp_b3 bn_b3 bp_b2 bn_b2 bp_b1 bn_b1 bp_b0 bn_b0 outp outn iref idrv vdd 0 rdp_dac8_core

* switch drive, a set bit steers its segment to OUTN so that V(OUTP) - V(OUTN) rises with the code
* thermometer segments in the array's switching order T02 T01 T07 T09 T08 T04 T06 T13 T03 T11 T10 T14 T15 T12 T05
Bon_t02 on_t02 0 v = u(v(code) - 15.5)
Bon_t01 on_t01 0 v = u(v(code) - 31.5)
Bon_t07 on_t07 0 v = u(v(code) - 47.5)
Bon_t09 on_t09 0 v = u(v(code) - 63.5)
Bon_t08 on_t08 0 v = u(v(code) - 79.5)
Bon_t04 on_t04 0 v = u(v(code) - 95.5)
Bon_t06 on_t06 0 v = u(v(code) - 111.5)
Bon_t13 on_t13 0 v = u(v(code) - 127.5)
Bon_t03 on_t03 0 v = u(v(code) - 143.5)
Bon_t11 on_t11 0 v = u(v(code) - 159.5)
Bon_t10 on_t10 0 v = u(v(code) - 175.5)
Bon_t14 on_t14 0 v = u(v(code) - 191.5)
Bon_t15 on_t15 0 v = u(v(code) - 207.5)
Bon_t12 on_t12 0 v = u(v(code) - 223.5)
Bon_t05 on_t05 0 v = u(v(code) - 239.5)
* binary bits, floor of code + 0.5 is exact where the code itself may not be
Bon_b3 on_b3 0 v = floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16)
Bon_b2 on_b2 0 v = floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8)
Bon_b1 on_b1 0 v = floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4)
Bon_b0 on_b0 0 v = floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2)

Bbp_t01 bp_t01 0 v = v(vdd) - {offset} - {drive} * u(v(on_t01) - 0.5)
Bbn_t01 bn_t01 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_t01))
Bbp_t02 bp_t02 0 v = v(vdd) - {offset} - {drive} * u(v(on_t02) - 0.5)
Bbn_t02 bn_t02 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_t02))
Bbp_t03 bp_t03 0 v = v(vdd) - {offset} - {drive} * u(v(on_t03) - 0.5)
Bbn_t03 bn_t03 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_t03))
Bbp_t04 bp_t04 0 v = v(vdd) - {offset} - {drive} * u(v(on_t04) - 0.5)
Bbn_t04 bn_t04 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_t04))
Bbp_t05 bp_t05 0 v = v(vdd) - {offset} - {drive} * u(v(on_t05) - 0.5)
Bbn_t05 bn_t05 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_t05))
Bbp_t06 bp_t06 0 v = v(vdd) - {offset} - {drive} * u(v(on_t06) - 0.5)
Bbn_t06 bn_t06 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_t06))
Bbp_t07 bp_t07 0 v = v(vdd) - {offset} - {drive} * u(v(on_t07) - 0.5)
Bbn_t07 bn_t07 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_t07))
Bbp_t08 bp_t08 0 v = v(vdd) - {offset} - {drive} * u(v(on_t08) - 0.5)
Bbn_t08 bn_t08 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_t08))
Bbp_t09 bp_t09 0 v = v(vdd) - {offset} - {drive} * u(v(on_t09) - 0.5)
Bbn_t09 bn_t09 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_t09))
Bbp_t10 bp_t10 0 v = v(vdd) - {offset} - {drive} * u(v(on_t10) - 0.5)
Bbn_t10 bn_t10 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_t10))
Bbp_t11 bp_t11 0 v = v(vdd) - {offset} - {drive} * u(v(on_t11) - 0.5)
Bbn_t11 bn_t11 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_t11))
Bbp_t12 bp_t12 0 v = v(vdd) - {offset} - {drive} * u(v(on_t12) - 0.5)
Bbn_t12 bn_t12 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_t12))
Bbp_t13 bp_t13 0 v = v(vdd) - {offset} - {drive} * u(v(on_t13) - 0.5)
Bbn_t13 bn_t13 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_t13))
Bbp_t14 bp_t14 0 v = v(vdd) - {offset} - {drive} * u(v(on_t14) - 0.5)
Bbn_t14 bn_t14 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_t14))
Bbp_t15 bp_t15 0 v = v(vdd) - {offset} - {drive} * u(v(on_t15) - 0.5)
Bbn_t15 bn_t15 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_t15))
Bbp_b3 bp_b3 0 v = v(vdd) - {offset} - {drive} * u(v(on_b3) - 0.5)
Bbn_b3 bn_b3 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_b3))
Bbp_b2 bp_b2 0 v = v(vdd) - {offset} - {drive} * u(v(on_b2) - 0.5)
Bbn_b2 bn_b2 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_b2))
Bbp_b1 bp_b1 0 v = v(vdd) - {offset} - {drive} * u(v(on_b1) - 0.5)
Bbn_b1 bn_b1 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_b1))
Bbp_b0 bp_b0 0 v = v(vdd) - {offset} - {drive} * u(v(on_b0) - 0.5)
Bbn_b0 bn_b0 0 v = v(vdd) - {offset} - {drive} * u(0.5 - v(on_b0))

.control
dc vcode 0 255 1
let codes = v(code)
let output = v(outp) - v(outn)
let supply = -i(vdd)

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

* offset
let offset_pct = 100 * (output[0] + output[255]) / (output[255] - output[0])
echo "offset_pct = $&offset_pct"
.endc
.end
