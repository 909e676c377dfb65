cell rdp_guard_ring_w1h1 rdp::guard_ring -width 1 -height 1 -ring 0.3
cell rdp_guard_ring_w10h6 rdp::guard_ring -width 10 -height 6
cell rdp_guard_ring_w40h20 rdp::guard_ring -width 40 -height 20 -ring 1.0
cell rdp_guard_ring_w500h500 rdp::guard_ring -width 500 -height 500 -ring 5.0
cell rdp_npn_pair_x2 rdp::npn_pair -devices 2
cell rdp_npn_pair_x4 rdp::npn_pair -devices 4
cell rdp_npn_pair_x8 rdp::npn_pair -devices 8
cell rdp_npn_pair_x16 rdp::npn_pair -devices 16 -dummies 4 -ring 5.0
