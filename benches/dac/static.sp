static transfer of the whole dac at four codes and of its core over all 256 codes

.param iref=34.2u
.param unit=3.92u
.param offset=0.3
.param drive=0.3
.param whole=1
.csparam unit={unit}
.csparam logic_high={vddd}
.option rshunt=1e12

Vdd vdd 0 {vdd}
Iref vdd iref {iref}

* The deck is read twice, first with the whole DAC and then with the core
* alone. Both in one circuit would put the whole DAC's devices into every
* point of the sweep, which took three times as long, and their first
* operating point together did not converge at tt.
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
* whole dac supply
* The drivers' tails are steered and never switched off, so the whole DAC
* draws the same current at every code within a tenth of a unit.
* Each operating point opens a plot of its own, so the largest current is
* kept in a variable, which every plot sees.
set idd_max = 0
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
  let idd_code = -i(vdd)
  if idd_code > $idd_max
    set idd_max = "$&idd_code"
  end
end
let idd = 1e3 * $idd_max
echo "idd_ma = $&idd"

* core sweep
alterparam whole = 0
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

* supply current of the core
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
