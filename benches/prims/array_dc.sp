unit array systematic weight error at 3.92 uA a unit with every drain at 0.6 V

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
let total = i(vt01) + i(vt02) + i(vt03) + i(vt04) + i(vt05) + i(vt06) + i(vt07) + i(vt08) + i(vt09) + i(vt10) + i(vt11) + i(vt12) + i(vt13) + i(vt14) + i(vt15) + i(vb3) + i(vb2) + i(vb1) + i(vb0)

let error = 100 * (i(vt01) / (16 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vt02) / (16 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vt03) / (16 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vt04) / (16 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vt05) / (16 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vt06) / (16 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vt07) / (16 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vt08) / (16 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vt09) / (16 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vt10) / (16 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vt11) / (16 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vt12) / (16 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vt13) / (16 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vt14) / (16 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vt15) / (16 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vb3) / (8 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vb2) / (4 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vb1) / (2 * total / 255) - 1)
echo "weight_error_pct = $&error"
let error = 100 * (i(vb0) / (1 * total / 255) - 1)
echo "weight_error_pct = $&error"
let current = 1e6 * total / 255
echo "unit_current_ua = $&current"
.endc
.end
