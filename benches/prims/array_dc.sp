unit array systematic weight error and drain capacitance at 3.92 uA a unit with every drain at 0.6 V

.param unit=3.92u
.param drain=0.6

Vdd vdd 0 {vdd}
Vdrain drain 0 {drain}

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
let total = 0
foreach group t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
  let total = total + i(v{$group})
end

foreach segment 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let error = 100 * (i(vt{$segment}) / (16 * total / 255) - 1)
  echo "weight_error_pct = $&error"
end
foreach bit 3 2 1 0
  let error = 100 * (i(vb{$bit}) / (2 ^ $bit * total / 255) - 1)
  echo "weight_error_pct = $&error"
end

let current = 1e6 * total / 255
echo "unit_current_ua = $&current"

* Each group's drain is driven in turn through its meter source, whose current
* leaves the negative node, so the displacement current reads as a negative
* imaginary part.
foreach group t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0
  alter @v{$group}[acmag] = 1
  ac lin 1 10Meg 10Meg
  let cap = -1e15 * imag(i(v{$group})) / (2 * pi * frequency)
  echo "drain_cap_ff = $&cap"
  alter @v{$group}[acmag] = 0
end
.endc
.end
