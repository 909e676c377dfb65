rdp_dac_load mismatch of the two sides at 0.5 mA each

.param load_current=0.5m

Ia 0 a1 {load_current}
Ib 0 b1 {load_current}
Va a2 0 0
Vb b2 0 0
Xload a1 a2 b1 b2 0 rdp_dac_load

.control
op
let side_a = v(a1) / i(va)
let side_b = v(b1) / i(vb)
let mismatch = 200 * (side_a - side_b) / (side_a + side_b)
echo "load_mismatch_pct = $&mismatch"
.endc
.end
