static transfer of the dac over all 256 codes, each code held until it settles

.param iref=34.2u
.param unit=3.92u
.csparam unit={unit}

* Backward Euler, with a truncation-error bound loose enough that the steps
* grow to 1 ns within a hold. A looser bound stopped on a time step too small
* partway through the codes at slow, and the trapezoidal rule rang by half an
* LSB at the ends of the holds.
.option rshunt=1e12 method=gear maxord=1 trtol=100

Vdd vdd 0 {vdd}
Iref vdd iref {iref}

Xdut d7 d6 d5 d4 d3 d2 d1 d0 iref outp outn vdd vddd 0 rdp_dac8

.include benches/dac/code_steps.sp

.control
* one sample at the end of each hold, just before the next edge
let start = hold - edge
let stop = 256 * hold - edge
tran $&hold $&stop $&start 1n
linearize
if length(time) <> 256
  echo "the transient gave no sample for every code"
  meas tran samples_failed find v(outp) at=-1
end
let output = v(outp) - v(outn)
let supply = -i(vdd)
let codes = vector(256)

* supply current
* The kit's npn13G2 can land on a wrong solution, which shows as a supply
* current that moves with the code by a unit or more. Mismatch of the drivers
* and the switches moves it by up to a tenth of a unit. The run is failed on a
* measure that cannot succeed, since a control script has no exit status.
let spread = vecmax(supply) - vecmin(supply)
let spread_ua = 1e6 * spread
if spread > 0.25 * unit
  echo "the supply current spreads by $&spread_ua uA over the codes"
  meas tran spread_failed find v(outp) at=-1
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
