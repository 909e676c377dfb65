cell rdp_guard_ring_w1h1 rdp::guard_ring -width 1 -height 1 -ring 0.3
cell rdp_guard_ring_w10h6 rdp::guard_ring -width 10 -height 6
cell rdp_guard_ring_w40h20 rdp::guard_ring -width 40 -height 20 -ring 1.0
cell rdp_guard_ring_w500h500 rdp::guard_ring -width 500 -height 500 -ring 5.0
cell rdp_npn_pair_x2 rdp::npn_pair -devices 2
cell rdp_npn_pair_x4 rdp::npn_pair -devices 4
cell rdp_npn_pair_x8 rdp::npn_pair -devices 8
cell rdp_npn_pair_x16 rdp::npn_pair -devices 16 -dummies 4 -ring 5.0
cell rdp_unit_array_3x3 rdp::unit_array -rows 3 -columns 3 -width 1.0 -length 2.0 -groups {A 4 B 4 C 1}
cell rdp_unit_array_7x9 rdp::unit_array -rows 7 -columns 9 -width 4.0 -length 8.0 -groups {B5 32 B4 16 B3 8 B2 4 B1 2 B0 1}
cell rdp_unit_array_15x17 rdp::unit_array -rows 15 -columns 17 -groups {T01 16 T02 16 T03 16 T04 16 T05 16 T06 16 T07 16 T08 16 T09 16 T10 16 T11 16 T12 16 T13 16 T14 16 T15 16 B3 8 B2 4 B1 2 B0 1}
cell rdp_cascode_mirror_n3 rdp::cascode_mirror -fingers 1 -ratios 2 -width 0.5 -length 0.5 -cascode sg13_lv_nmos -cascode_width 0.5 -cascode_length 0.5
cell rdp_cascode_mirror_p48 rdp::cascode_mirror -polarity pmos -topology wide -fingers 16 -ratios {1 1} -width 10.0 -length 10.0 -cascode_width 10.0 -cascode_length 10.0
cell rdp_dac_bias rdp::cascode_mirror -fingers 16 -width 1.5 -length 10.0 -cascode sg13_hv_nmos -cascode_width 2.0 -cascode_length 1.0
cell rdp_iref_split rdp::cascode_mirror -polarity pmos -topology wide -fingers 4 -ratios {1 1} -width 10.0 -length 6.0 -cascode_width 10.0 -cascode_length 0.5
cell rdp_rppd_pair_x2 rdp::rppd_pair -segments 2 -width 2.0 -length 1.0
cell rdp_rppd_pair_x16 rdp::rppd_pair -segments 16 -width 20.0 -length 50.0 -dummies 4 -ring 5.0
cell rdp_dac_load rdp::rppd_pair -segments 4 -width 11.2 -length 17.2
