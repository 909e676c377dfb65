npn pair steering at 0.3 V differential drive, and the capacitance of each collector

.param drive=0.3
.param tail=50u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vhigh high 0 {vdd - 0.25 + drive/2}
Vlow low 0 {vdd - 0.25 - drive/2}

* side A on
Vca2a vdd ca2a 0
Vcb2a vdd cb2a 0
X2a ca2a cb2a high low e2a vss rdp_npn_pair_x2
I2a e2a vss {2*2*tail}
Vca4a vdd ca4a 0
Vcb4a vdd cb4a 0
X4a ca4a cb4a high low e4a vss rdp_npn_pair_x4
I4a e4a vss {2*4*tail}
Vca8a vdd ca8a 0
Vcb8a vdd cb8a 0
X8a ca8a cb8a high low e8a vss rdp_npn_pair_x8
I8a e8a vss {2*8*tail}
Vca16a vdd ca16a 0
Vcb16a vdd cb16a 0
X16a ca16a cb16a high low e16a vss rdp_npn_pair_x16
I16a e16a vss {2*16*tail}

* side B on
Vca2b vdd ca2b 0
Vcb2b vdd cb2b 0
X2b ca2b cb2b low high e2b vss rdp_npn_pair_x2
I2b e2b vss {2*2*tail}
Vca4b vdd ca4b 0
Vcb4b vdd cb4b 0
X4b ca4b cb4b low high e4b vss rdp_npn_pair_x4
I4b e4b vss {2*4*tail}
Vca8b vdd ca8b 0
Vcb8b vdd cb8b 0
X8b ca8b cb8b low high e8b vss rdp_npn_pair_x8
I8b e8b vss {2*8*tail}
Vca16b vdd ca16b 0
Vcb16b vdd cb16b 0
X16b ca16b cb16b low high e16b vss rdp_npn_pair_x16
I16b e16b vss {2*16*tail}

.control
op
foreach n 2 4 8 16
  let share = 100 * i(vcb{$n}a) / (i(vca{$n}a) + i(vcb{$n}a))
  echo "off_share_pct = $&share"
  let share = 100 * i(vca{$n}b) / (i(vca{$n}b) + i(vcb{$n}b))
  echo "off_share_pct = $&share"
end
let vce = v(vdd) - v(e8a)
echo "vce_v = $&vce"

* The collector is driven through its meter source, whose current leaves the
* negative node, so the displacement current reads as a negative imaginary part.
* Side A is on in copy a and off in copy b.
foreach n 2 4 8 16
  alter @vca{$n}a[acmag] = 1
  alter @vca{$n}b[acmag] = 1
  ac lin 1 10Meg 10Meg
  let cap = -1e15 * imag(i(vca{$n}a)) / (2 * pi * frequency)
  set a_on = "$&cap"
  let cap = -1e15 * imag(i(vca{$n}b)) / (2 * pi * frequency)
  set a_off = "$&cap"
  alter @vca{$n}a[acmag] = 0
  alter @vca{$n}b[acmag] = 0

  alter @vcb{$n}a[acmag] = 1
  alter @vcb{$n}b[acmag] = 1
  ac lin 1 10Meg 10Meg
  let a_on = $a_on
  let a_off = $a_off
  let b_on = -1e15 * imag(i(vcb{$n}b)) / (2 * pi * frequency)
  let b_off = -1e15 * imag(i(vcb{$n}a)) / (2 * pi * frequency)
  alter @vcb{$n}a[acmag] = 0
  alter @vcb{$n}b[acmag] = 0

  let mismatch_on = 200 * (a_on - b_on) / (a_on + b_on)
  let mismatch_off = 200 * (a_off - b_off) / (a_off + b_off)
  echo "collector_cap_ff = $&a_on"
  echo "collector_cap_ff = $&b_on"
  echo "collector_cap_ff = $&a_off"
  echo "collector_cap_ff = $&b_off"
  echo "collector_cap_mismatch_pct = $&mismatch_on"
  echo "collector_cap_mismatch_pct = $&mismatch_off"
end
.endc
.end
