agreement of the whole dac with its core driven from the bench, at the binary, carry and end codes

.param iref=34.2u
.param offset=0.3
.param drive=0.3
.param whole=1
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
.nodeset v(iref)=1.33 v(outp)={vdd - 0.09} v(outn)={vdd}
Vdrv vdd idrv 0
Xdut bp_t01 bn_t01 bp_t02 bn_t02 bp_t03 bn_t03 bp_t04 bn_t04 bp_t05 bn_t05 bp_t06 bn_t06 bp_t07 bn_t07 bp_t08 bn_t08 bp_t09 bn_t09 bp_t10 bn_t10 bp_t11 bn_t11 bp_t12 bn_t12 bp_t13 bn_t13 bp_t14 bn_t14 bp_t15 bn_t15 bp_b3 bn_b3 bp_b2 bn_b2 bp_b1 bn_b1 bp_b0 bn_b0 outp outn iref idrv vdd 0 rdp_dac8_core

.endif

.include benches/dac/code.sp
.include benches/dac/core_drive.sp

.control
* whole dac at each code
* Each operating point opens a plot of its own, so the outputs are kept in a
* list variable, which every plot sees.
set outputs = ( )
foreach code 0 1 2 3 4 7 8 15 16 31 32 47 48 63 64 79 80 95 96 111 112 127 128 143 144 159 160 175 176 191 192 207 208 223 224 239 240 255
  let bits = $code
  foreach bit 7 6 5 4 3 2 1 0
    let weight = 2 ^ $bit
    let level = floor(bits / weight)
    let bits = bits - level * weight
    let data = level * logic_high
    alter vd$bit dc = $&data
  end
  op
  let output = v(outp) - v(outn)
  set outputs = ( $outputs $&output )
end

* core over all codes
alterparam whole = 0
reset
dc vcode 0 255 0.125
if length(v(code)) < 2041
  echo "the sweep stopped before the last code"
  meas dc sweep_failed find v(outp) at=-1
end
let swept = v(outp) - v(outn)

* steps between neighbouring codes of the set, each in its own LSB
let count = 38
let whole = vector(count)
let core = vector(count)
let index = 0
foreach output $outputs
  let whole[index] = $output
  let index = index + 1
end
if index <> count
  echo "the whole DAC gave no output for every code"
  meas dc outputs_failed find v(outp) at=-1
end
let index = 0
foreach code 0 1 2 3 4 7 8 15 16 31 32 47 48 63 64 79 80 95 96 111 112 127 128 143 144 159 160 175 176 191 192 207 208 223 224 239 240 255
  let core[index] = swept[8 * $code]
  let index = index + 1
end
let whole_lsb = (whole[count - 1] - whole[0]) / 255
let core_lsb = (core[count - 1] - core[0]) / 255
let step_error = (whole[1,count - 1] - whole[0,count - 2]) / whole_lsb - (core[1,count - 1] - core[0,count - 2]) / core_lsb
let error_low = vecmin(step_error)
let error_high = vecmax(step_error)
echo "step_error_lsb = $&error_low"
echo "step_error_lsb = $&error_high"
.endc
.end
