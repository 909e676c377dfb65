base levels of the whole dac's 19 segment drivers at the two end codes

.param iref=34.2u
.csparam logic_high={vddd}
.option rshunt=1e12

Vdd vdd 0 {vdd}
Iref vdd iref {iref}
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

.control
* code 0, every segment steered to OUTP
op
set all_off = $curplot

* code 255, every segment steered to OUTN
foreach bit 7 6 5 4 3 2 1 0
  alter vd$bit dc = $&logic_high
end
op

* levels of each segment in mV below VDD
* BP is the high base at code 0 and BN at code 255. The drive of a side is
* its high level less its low level, from the two codes.
let offsets = vector(38)
let drives = vector(38)
let margins = vector(38)
let segment_offsets = vector(19)
let offset_sides = vector(19)
let drive_sides = vector(19)
let margin_sides = vector(19)
let common_changes = vector(19)
let index = 0
foreach segment t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
  let offset_p = 1e3 * ({$all_off}.v(vdd) - {$all_off}.v(xdac.bp_$segment))
  let offset_n = 1e3 * (v(vdd) - v(xdac.bn_$segment))
  let drive_p = 1e3 * ({$all_off}.v(xdac.bp_$segment) - v(xdac.bp_$segment))
  let drive_n = 1e3 * (v(xdac.bn_$segment) - {$all_off}.v(xdac.bn_$segment))
  echo "offset_p_{$segment}_mv = $&offset_p"
  echo "offset_n_{$segment}_mv = $&offset_n"
  echo "drive_p_{$segment}_mv = $&drive_p"
  echo "drive_n_{$segment}_mv = $&drive_n"
  let offsets[2 * index] = offset_p
  let offsets[2 * index + 1] = offset_n
  let drives[2 * index] = drive_p
  let drives[2 * index + 1] = drive_n
  let margins[2 * index] = 1e3 * ({$all_off}.v(xdac.bp_$segment) - {$all_off}.v(xdac.bn_$segment))
  let margins[2 * index + 1] = 1e3 * (v(xdac.bn_$segment) - v(xdac.bp_$segment))
  let segment_offsets[index] = (offset_p + offset_n) / 2
  let offset_sides[index] = offset_p - offset_n
  let drive_sides[index] = drive_p - drive_n
  let margin_sides[index] = margins[2 * index] - margins[2 * index + 1]
  let common_on = v(vdd) - v(xdac.xdriver_{$segment}.common)
  let common_off = {$all_off}.v(vdd) - {$all_off}.v(xdac.xdriver_{$segment}.common)
  let common_changes[index] = 100 * (common_on / common_off - 1)
  let index = index + 1
end

* spread over the segments and their two sides
let offset_spread = vecmax(offsets) - vecmin(offsets)
let drive_spread = vecmax(drives) - vecmin(drives)
echo "offset_spread_mv = $&offset_spread"
echo "drive_spread_mv = $&drive_spread"

* segment to segment sigma about the sample's own mean
* Only the 15 thermometer segments are taken, since the binary segments'
* smaller base currents raise their high levels. A segment's offset is the
* mean of its two sides, and its two drives count separately.
let offset_deviation = segment_offsets[0,14] - mean(segment_offsets[0,14])
let offset_sigma = sqrt(mean(offset_deviation ^ 2) * 15 / 14)
let drive_deviation = drives[0,29] - mean(drives[0,29])
let drive_sigma = sqrt(mean(drive_deviation ^ 2) * 30 / 29)
echo "offset_sigma_mv = $&offset_sigma"
echo "drive_sigma_mv = $&drive_sigma"

* margin of the off switch, the high base less the low one at one code
* The off switch's leakage follows this margin. It differs from a side's
* drive, which spans the two codes, wherever a segment's tail current
* changes with its state.
let margin_deviation = margins[0,29] - mean(margins[0,29])
let margin_sigma = sqrt(mean(margin_deviation ^ 2) * 30 / 29)
echo "margin_sigma_mv = $&margin_sigma"

* difference between the two sides of a segment, over all 19
let offset_sides_sigma = sqrt(mean(offset_sides ^ 2))
let drive_sides_sigma = sqrt(mean(drive_sides ^ 2))
let margin_sides_sigma = sqrt(mean(margin_sides ^ 2))
echo "offset_sides_sigma_mv = $&offset_sides_sigma"
echo "drive_sides_sigma_mv = $&drive_sides_sigma"
echo "margin_sides_sigma_mv = $&margin_sides_sigma"

* change of the current in each common resistor from code 0 to code 255
* The tail current follows its drain voltage, which the pair device that is
* on sets, so a mismatch of the pair moves it with the segment's state.
let common_change_sigma = sqrt(mean(common_changes ^ 2))
echo "common_change_sigma_pct = $&common_change_sigma"
.endc
.end
