rppd pair resistance against the kit's formula, balance of the two sides and drift over temperature

.param load_current=0.5m
.param x2_current=0.1m
.param x16_current=1m

* kit formula
* The kit widens each segment by 6 nm and adds rzspec / w at either end.
* The sheet resistance is the corner's, so a run without it stops here.
.param rzspec=35u
.param width_offset=6n
.csparam load_hand={(rsh_rppd * 17.2u / (11.2u + width_offset) + 2 * rzspec / 11.2u) / 4}
.csparam x2_hand={(rsh_rppd * 1.0u / (2.0u + width_offset) + 2 * rzspec / 2.0u) / 2}
.csparam x16_hand={(rsh_rppd * 50.0u / (20.0u + width_offset) + 2 * rzspec / 20.0u) / 16}

* each side fed at its top end, its bottom end held through a meter
Ia_load 0 a1_load {load_current}
Ib_load 0 b1_load {load_current}
Va_load a2_load 0 0
Vb_load b2_load 0 0
Xload a1_load a2_load b1_load b2_load 0 rdp_dac_load

Ia_x2 0 a1_x2 {x2_current}
Ib_x2 0 b1_x2 {x2_current}
Va_x2 a2_x2 0 0
Vb_x2 b2_x2 0 0
Xx2 a1_x2 a2_x2 b1_x2 b2_x2 0 rdp_rppd_pair_x2

Ia_x16 0 a1_x16 {x16_current}
Ib_x16 0 b1_x16 {x16_current}
Va_x16 a2_x16 0 0
Vb_x16 b2_x16 0 0
Xx16 a1_x16 a2_x16 b1_x16 b2_x16 0 rdp_rppd_pair_x16

.control
* resistance and balance at the corner
op
foreach cell load x2 x16
  let side_a = v(a1_{$cell}) / i(va_{$cell})
  let side_b = v(b1_{$cell}) / i(vb_{$cell})
  let balance = 200 * (side_a - side_b) / (side_a + side_b)
  echo "{$cell}_resistance_ohm = $&side_a"
  echo "{$cell}_resistance_ohm = $&side_b"
  echo "{$cell}_balance_pct = $&balance"
end

* kit formula and drift
* The formula holds at the kit's 27 C, so the error is taken there at every
* corner. The corner's temperature is not restored, as nothing follows.
foreach cell load x2 x16
  option temp=-40
  op
  let side_a = v(a1_{$cell}) / i(va_{$cell})
  let side_b = v(b1_{$cell}) / i(vb_{$cell})
  set cold_a = "$&side_a"
  set cold_b = "$&side_b"

  option temp=125
  op
  let side_a = v(a1_{$cell}) / i(va_{$cell})
  let side_b = v(b1_{$cell}) / i(vb_{$cell})
  set hot_a = "$&side_a"
  set hot_b = "$&side_b"

  option temp=27
  op
  let side_a = v(a1_{$cell}) / i(va_{$cell})
  let side_b = v(b1_{$cell}) / i(vb_{$cell})
  let error_a = 100 * (side_a / {$cell}_hand - 1)
  let error_b = 100 * (side_b / {$cell}_hand - 1)
  let drift_a = 100 * ($hot_a - $cold_a) / side_a
  let drift_b = 100 * ($hot_b - $cold_b) / side_b
  echo "{$cell}_resistance_error_pct = $&error_a"
  echo "{$cell}_resistance_error_pct = $&error_b"
  echo "{$cell}_drift_pct = $&drift_a"
  echo "{$cell}_drift_pct = $&drift_b"
end
.endc
.end
