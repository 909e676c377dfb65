unit array mismatch at 3.92 uA a unit with every drain at 0.6 V

.param unit=3.92u
.param drain=0.6

Vdd vdd 0 {vdd}
Vdrain drain 0 {drain}

* The replica's own mismatch moves every group alike and drops out of the
* ratios below, so one draw of m=16 is enough.
Iref vdd vb {16*unit}
XMref vb vb 0 0 sg13_lv_nmos w=1.5u l=5u ng=1 m=16

XA t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 vb 0 rdp_unit_array_15x17
Vt01 drain t01 0
Vt02 drain t02 0
Vt03 drain t03 0
Vt04 drain t04 0
Vt05 drain t05 0
Vt06 drain t06 0
Vt07 drain t07 0
Vt08 drain t08 0
Vt09 drain t09 0
Vt10 drain t10 0
Vt11 drain t11 0
Vt12 drain t12 0
Vt13 drain t13 0
Vt14 drain t14 0
Vt15 drain t15 0
Vb3 drain b3 0
Vb2 drain b2 0
Vb1 drain b1 0
Vb0 drain b0 0

.control
op
let msb = 0
foreach segment 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let msb = msb + i(vt{$segment}) / 15
end
let unit = msb / 16

* Each deviation is scaled to the spread of one unit, a 16-unit group against
* the mean of all 15 by 4 sqrt(15/14), a group of n units by 1/sqrt(1/n + 1/240).
let sum = 0
foreach segment 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let deviation = 100 * (i(vt{$segment}) / msb - 1) * 4 * sqrt(15 / 14)
  echo "unit_dev_pct = $&deviation"
  let sum = sum + deviation * deviation
end
foreach bit 3 2 1 0
  let units = 2 ^ $bit
  let deviation = 100 * (i(vb{$bit}) / (units * unit) - 1) / sqrt(1 / units + 1 / 240)
  echo "unit_dev_pct = $&deviation"
  let sum = sum + deviation * deviation
end
let estimate = sqrt(sum / 19)
echo "unit_sigma_pct = $&estimate"

let lsb = 100 * (i(vb0) / unit - 1)
echo "lsb_dev_pct = $&lsb"
let current = 1e6 * unit
echo "unit_current_ua = $&current"
.endc
.end
