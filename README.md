# radiodacprims

Parts of a vector-modulator phase rotator for space-diversity combiners on IHP SG13G2: a Tcl library of layout primitives, an 8-bit current-steering DAC, its calibration logic and the Gilbert-cell modulator pair. The library `rdp` in `lib/rdp/` runs inside Magic and writes each cell's GDS and SPICE subcircuit to `build/prims/`. Release 1 so far has the substrate guard ring, the interleaved `npn13G2` pair and the common-centroid `sg13_lv_nmos` unit array.

## Requirements

The kit is IHP SG13G2 0.3.0 under `PDK_ROOT`. The flow uses Magic, KLayout, ngspice and netgen, and the sign-off command `signoff`, which the project needs and does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Use

Build every cell and sign off the library:

    make signoff

Run the tests:

    make test

`make` alone builds the cells, and `make structure` runs the guard ring, dummy and centroid check on every generated pair, ring and array. `make sizing` prints the DAC's sizing predictions and compares the unit sigma with the last sign-off run's Monte Carlo. `.ci/run` installs what it needs and runs all of it.

## Cells

| cell | generator call |
|---|---|
| `rdp_guard_ring_w1h1` | `rdp::guard_ring -width 1 -height 1 -ring 0.3` |
| `rdp_guard_ring_w10h6` | `rdp::guard_ring -width 10 -height 6` |
| `rdp_guard_ring_w40h20` | `rdp::guard_ring -width 40 -height 20 -ring 1.0` |
| `rdp_guard_ring_w500h500` | `rdp::guard_ring -width 500 -height 500 -ring 5.0` |
| `rdp_npn_pair_x2` | `rdp::npn_pair -devices 2` |
| `rdp_npn_pair_x4` | `rdp::npn_pair -devices 4` |
| `rdp_npn_pair_x8` | `rdp::npn_pair -devices 8` |
| `rdp_npn_pair_x16` | `rdp::npn_pair -devices 16 -dummies 4 -ring 5.0` |
| `rdp_unit_array_3x3` | `rdp::unit_array -rows 3 -columns 3 -width 1.0 -length 2.0 -groups {A 4 B 4 C 1}` |
| `rdp_unit_array_7x9` | `rdp::unit_array -rows 7 -columns 9 -width 4.0 -length 8.0 -groups {B5 32 B4 16 B3 8 B2 4 B1 2 B0 1}` |
| `rdp_unit_array_15x17` | `rdp::unit_array -rows 15 -columns 17` with the DAC's groups `T01` to `T15` of 16 units and `B3` to `B0` of 8, 4, 2 and 1 |

The sizes are kept in `lib/rdp/cells.tcl` and listed again in `signoff/prims.toml`. They include the smallest and the largest size that each generator accepts.
