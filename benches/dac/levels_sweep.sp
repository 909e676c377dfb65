static transfer of the dac core with its base levels moved segment by segment

.param iref=34.2u
.param unit=3.92u
.param offset=0.3
.param drive=0.3
.csparam unit={unit}
.option rshunt=1e12

* shifts of the offset and of the drive, in V
* A positive offset shift lowers both levels of a side, and a positive drive
* shift its low level alone. Each segment takes the shifts times the sign of
* its group, the P side as given and the N side times sides. The groups are T13, the segment of the
* midscale carry, the seven thermometer segments before it in the switching
* order, the seven after it, and the binary segments.
.param offset_shift=0
.param drive_shift=0
.param sides=1
.param early=0
.param middle=0
.param late=0
.param binary=0

Vdd vdd 0 {vdd}
Iref vdd iref {iref}

* core with its bases driven from the bench
.nodeset v(iref)=1.33 v(outp)={vdd - 0.09} v(outn)={vdd}
Vdrv vdd idrv 0
Xdut sp_t01 sn_t01 sp_t02 sn_t02 sp_t03 sn_t03 sp_t04 sn_t04 sp_t05 sn_t05 sp_t06 sn_t06 sp_t07 sn_t07 sp_t08 sn_t08 sp_t09 sn_t09 sp_t10 sn_t10 sp_t11 sn_t11 sp_t12 sn_t12 sp_t13 sn_t13 sp_t14 sn_t14 sp_t15 sn_t15 sp_b3 sn_b3 sp_b2 sn_b2 sp_b1 sn_b1 sp_b0 sn_b0 outp outn iref idrv vdd 0 rdp_dac8_core

.include benches/dac/code.sp
.include benches/dac/core_drive.sp

* shifts between the bench's base levels and the switch bases
Bshift_p_t01 bp_t01 sp_t01 v = {early} * {offset_shift} + {early} * {drive_shift} * v(on_t01)
Bshift_n_t01 bn_t01 sn_t01 v = {sides} * {early} * {offset_shift} + {sides} * {early} * {drive_shift} * (1 - v(on_t01))
Bshift_p_t02 bp_t02 sp_t02 v = {early} * {offset_shift} + {early} * {drive_shift} * v(on_t02)
Bshift_n_t02 bn_t02 sn_t02 v = {sides} * {early} * {offset_shift} + {sides} * {early} * {drive_shift} * (1 - v(on_t02))
Bshift_p_t03 bp_t03 sp_t03 v = {late} * {offset_shift} + {late} * {drive_shift} * v(on_t03)
Bshift_n_t03 bn_t03 sn_t03 v = {sides} * {late} * {offset_shift} + {sides} * {late} * {drive_shift} * (1 - v(on_t03))
Bshift_p_t04 bp_t04 sp_t04 v = {early} * {offset_shift} + {early} * {drive_shift} * v(on_t04)
Bshift_n_t04 bn_t04 sn_t04 v = {sides} * {early} * {offset_shift} + {sides} * {early} * {drive_shift} * (1 - v(on_t04))
Bshift_p_t05 bp_t05 sp_t05 v = {late} * {offset_shift} + {late} * {drive_shift} * v(on_t05)
Bshift_n_t05 bn_t05 sn_t05 v = {sides} * {late} * {offset_shift} + {sides} * {late} * {drive_shift} * (1 - v(on_t05))
Bshift_p_t06 bp_t06 sp_t06 v = {early} * {offset_shift} + {early} * {drive_shift} * v(on_t06)
Bshift_n_t06 bn_t06 sn_t06 v = {sides} * {early} * {offset_shift} + {sides} * {early} * {drive_shift} * (1 - v(on_t06))
Bshift_p_t07 bp_t07 sp_t07 v = {early} * {offset_shift} + {early} * {drive_shift} * v(on_t07)
Bshift_n_t07 bn_t07 sn_t07 v = {sides} * {early} * {offset_shift} + {sides} * {early} * {drive_shift} * (1 - v(on_t07))
Bshift_p_t08 bp_t08 sp_t08 v = {early} * {offset_shift} + {early} * {drive_shift} * v(on_t08)
Bshift_n_t08 bn_t08 sn_t08 v = {sides} * {early} * {offset_shift} + {sides} * {early} * {drive_shift} * (1 - v(on_t08))
Bshift_p_t09 bp_t09 sp_t09 v = {early} * {offset_shift} + {early} * {drive_shift} * v(on_t09)
Bshift_n_t09 bn_t09 sn_t09 v = {sides} * {early} * {offset_shift} + {sides} * {early} * {drive_shift} * (1 - v(on_t09))
Bshift_p_t10 bp_t10 sp_t10 v = {late} * {offset_shift} + {late} * {drive_shift} * v(on_t10)
Bshift_n_t10 bn_t10 sn_t10 v = {sides} * {late} * {offset_shift} + {sides} * {late} * {drive_shift} * (1 - v(on_t10))
Bshift_p_t11 bp_t11 sp_t11 v = {late} * {offset_shift} + {late} * {drive_shift} * v(on_t11)
Bshift_n_t11 bn_t11 sn_t11 v = {sides} * {late} * {offset_shift} + {sides} * {late} * {drive_shift} * (1 - v(on_t11))
Bshift_p_t12 bp_t12 sp_t12 v = {late} * {offset_shift} + {late} * {drive_shift} * v(on_t12)
Bshift_n_t12 bn_t12 sn_t12 v = {sides} * {late} * {offset_shift} + {sides} * {late} * {drive_shift} * (1 - v(on_t12))
Bshift_p_t13 bp_t13 sp_t13 v = {middle} * {offset_shift} + {middle} * {drive_shift} * v(on_t13)
Bshift_n_t13 bn_t13 sn_t13 v = {sides} * {middle} * {offset_shift} + {sides} * {middle} * {drive_shift} * (1 - v(on_t13))
Bshift_p_t14 bp_t14 sp_t14 v = {late} * {offset_shift} + {late} * {drive_shift} * v(on_t14)
Bshift_n_t14 bn_t14 sn_t14 v = {sides} * {late} * {offset_shift} + {sides} * {late} * {drive_shift} * (1 - v(on_t14))
Bshift_p_t15 bp_t15 sp_t15 v = {late} * {offset_shift} + {late} * {drive_shift} * v(on_t15)
Bshift_n_t15 bn_t15 sn_t15 v = {sides} * {late} * {offset_shift} + {sides} * {late} * {drive_shift} * (1 - v(on_t15))
Bshift_p_b3 bp_b3 sp_b3 v = {binary} * {offset_shift} + {binary} * {drive_shift} * v(on_b3)
Bshift_n_b3 bn_b3 sn_b3 v = {sides} * {binary} * {offset_shift} + {sides} * {binary} * {drive_shift} * (1 - v(on_b3))
Bshift_p_b2 bp_b2 sp_b2 v = {binary} * {offset_shift} + {binary} * {drive_shift} * v(on_b2)
Bshift_n_b2 bn_b2 sn_b2 v = {sides} * {binary} * {offset_shift} + {sides} * {binary} * {drive_shift} * (1 - v(on_b2))
Bshift_p_b1 bp_b1 sp_b1 v = {binary} * {offset_shift} + {binary} * {drive_shift} * v(on_b1)
Bshift_n_b1 bn_b1 sn_b1 v = {sides} * {binary} * {offset_shift} + {sides} * {binary} * {drive_shift} * (1 - v(on_b1))
Bshift_p_b0 bp_b0 sp_b0 v = {binary} * {offset_shift} + {binary} * {drive_shift} * v(on_b0)
Bshift_n_b0 bn_b0 sn_b0 v = {sides} * {binary} * {offset_shift} + {sides} * {binary} * {drive_shift} * (1 - v(on_b0))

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

* supply current of the core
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
echo "dnl_low_lsb = $&dnl_low"
echo "dnl_high_lsb = $&dnl_high"
echo "inl_low_lsb = $&inl_low"
echo "inl_high_lsb = $&inl_high"
let lsb_mv = 1e3 * lsb
echo "lsb_mv = $&lsb_mv"

* midscale carry, T13 on and the binary segments off
let midscale = dnl[127]
let inl_midscale = inl[128]
echo "midscale_dnl_lsb = $&midscale"
echo "midscale_inl_lsb = $&inl_midscale"

* offset
let offset_pct = 100 * (output[0] + output[255]) / (output[255] - output[0])
echo "offset_pct = $&offset_pct"
.endc
.end
