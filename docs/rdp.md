# rdp layout primitive library

`rdp` is a Tcl package that runs inside Magic with the kit's `ihp-sg13g2.magicrc`. Each generator takes a cell name and options, checks every option before it draws, and writes `build/prims/CELL.gds` and `build/prims/CELL.spice`. The subcircuit is written from the options and never from the drawn shapes, so that LVS compares two independent descriptions. A bad option stops the generator with one line that names the option, and no file is written.

A cell is built from the size list `lib/rdp/cells.tcl` by

    RDP_CELL=rdp_npn_pair_x4 magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc lib/rdp/make.tcl

or any call directly, with `RDP_CALL="rdp::npn_pair my_pair -devices 6"`. `RDP_OUT` moves the output folder. Lengths are in um on the 5 nm grid.

## rdp::guard_ring

A closed p+ substrate ring of Activ, pSD, contacts and Metal1 on `VSS`. Contacts run along every side.

| option | meaning | default | range |
|---|---|---|---|
| `-width` | inner width | | 1 to 500 um |
| `-height` | inner height | | 1 to 500 um |
| `-ring` | ring width | 0.6 um | 0.3 to 5 um |

The only port is `VSS`, labelled on the ring's Metal1 at its lower left corner.

## rdp::npn_pair

2N `npn13G2` devices in one row, interleaved A B B A so that both sides share one centroid, with dummies at both ends and a guard ring around the whole. Each device is the kit's `SG13_dev` PCell drawn by `klayout -zz` and read into Magic after `gds readonly true`. Neighbouring devices share the PCell's own substrate ring, which sets the pitch to 5.8 um. A dummy has its collector, base and emitter tied to the guard ring.

| option | meaning | default | range |
|---|---|---|---|
| `-devices` | devices per side N | | even, 2 to 16 |
| `-emitter_length` | emitter length | 0.9 um | 0.9 um, the only length of the kit's model |
| `-dummies` | dummies at each end | 1 | 1 to 4 |
| `-ring` | guard ring width | 0.6 um | 0.3 to 5 um |

| port | layer | function |
|---|---|---|
| `CA`, `CB` | Metal2 | collectors of side A and side B, buses above the row |
| `BA`, `BB` | Metal2 | bases of side A and side B, buses below the row |
| `E` | Metal2 | common emitter, a bus through the row |
| `VSS` | Metal1 | guard ring, dummies and substrate |

The pair bench drives each pair with 0.3 V between its bases, a common mode 0.25 V below `VDD` and 50 uA for each device. The share of the tail current left in the off collector is at most 0.1 % at every corner.

| corner | off share | collector-emitter voltage |
|---|---|---|
| tt | 0.0013 % | 0.89 V |
| slow | 0.025 % | 0.80 V |
| fast | 0.00005 % | 0.95 V |

The figures come from `signoff run signoff/prims.toml` on the extracted cells. A plain exponential with the thermal voltage alone gives 0.0009 % at tt and 0.016 % at slow, and the simulated shares imply an ideality of 1.03 at tt and 1.05 at slow.

The crossings of the plan were run once on the pair bench, outside CI, with `signoff sim benches/prims/crossings.toml pair --corner NAME`. Every crossing meets the row.

| crossing | off share | collector-emitter voltage |
|---|---|---|
| slow_cold | 0.00005 % | 0.96 V |
| fast_hot_low | 0.024 % | 0.78 V |
| slow_mos_fast_passive | 0.0014 % | 0.90 V |
| fast_mos_slow_passive | 0.0013 % | 0.88 V |
| skew_sf | 0.024 % | 0.79 V |
| skew_fs | 0.024 % | 0.79 V |

## rdp::unit_array

R x C `sg13_lv_nmos` unit current sources in common-centroid order, with a ring of dummy units and a guard ring around the whole. Each unit comes from Magic's own device generator. The units are assigned to groups by weight. An even group is placed in pairs mirrored through the array centre, and the one odd group that an odd by odd array may hold owns the centre cell, so every group's centroid falls exactly on the centre. The pairs are filled group after group in row order from the lower left, which keeps each group in few rows and the routing channel above each row short. Linear gradients cancel in every group, while a bowl-shaped gradient does not.

| option | meaning | default | range |
|---|---|---|---|
| `-rows` | active rows R | | 3 to 15 |
| `-columns` | active columns C | | 3 to 17 |
| `-width` | unit gate width W | 1.5 um | 1 to 4 um |
| `-length` | unit gate length L | 5 um | 2 to 8 um |
| `-groups` | group names and weights, adding up to R x C | | at most one odd weight |
| `-ring` | guard ring width | 0.6 um | 0.3 to 5 um |

| port | layer | function |
|---|---|---|
| one per group, by name | Metal2 | drains of the group's units, a trunk left of the array |
| `VB` | Metal2 | common gate, a trunk right of the array |
| `VSS` | Metal1 | sources, dummies, substrate taps and guard ring |

Each row has a p+ tap rail under its source connections, which keeps every n+ Activ within the 20 um that LU.b allows. The array holds the unit sources only, and the cascodes belong to each segment with its switch pair.

The unit-array bench runs the extracted `rdp_unit_array_15x17` over 40 mismatch samples at tt, with every drain at 0.6 V and `VB` from a diode-connected replica at 16 units' current. It estimates one unit's sigma in each sample from the spread of the 19 groups. `signoff run signoff/prims.toml` gives 1.06 % as the mean of the 40 estimates (row `unit_sigma`, at most 1.5 %) and 1.04 % as the spread of the one-unit `B0` group (row `lsb_sigma`, at most 1.5 %). `tools/size_dac.tcl` predicts 1.04 %, and `make sizing` holds the two within 20 %.

The same array, extracted with wire resistance, carries a systematic error from the drops along its source rails and taps. The DC bench compares each group's current with its weight at the three corners, and the row `weight_error` allows 0.3 %. That keeps a 16-unit segment's systematic step error below 0.05 LSB, a tenth of the DNL row. The same run gives -0.003 % to +0.010 %, the largest on the `B0` unit at the centre.
The crossings, run once outside CI with `signoff sim benches/prims/crossings.toml array_dc --corner NAME`, give at most +0.010 % at slow_cold and no error below -0.003 %.

## Sizes

| cell | area |
|---|---|
| `rdp_guard_ring_w1h1` | 2.8 um2 |
| `rdp_guard_ring_w10h6` | 82 um2 |
| `rdp_guard_ring_w40h20` | 928 um2 |
| `rdp_guard_ring_w500h500` | 260160 um2 |
| `rdp_npn_pair_x2` | 520 um2 |
| `rdp_npn_pair_x4` | 839 um2 |
| `rdp_npn_pair_x8` | 1477 um2 |
| `rdp_npn_pair_x16` | 5499 um2 |
| `rdp_unit_array_3x3` | 330 um2 |
| `rdp_unit_array_7x9` | 5854 um2 |
| `rdp_unit_array_15x17` | 10269 um2 |

The areas are the `area_um2` figures of the same run.

## Structure check

`tools/structure.py` reads a generated GDS and finds the devices from the layout's recognition layers. An `npn13G2` is a TRANS outline around an emitter window, and an `sg13_lv_nmos` is GatPoly over Activ that is neither p+ nor blocked, so the tap rails never count. Devices are grouped by the net of their collector or drain, taken from KLayout's connectivity and not from the generator's options. For a MOS unit the drain is the source or drain terminal that is not on the ring's net, and a device with every terminal on that net is a dummy.

A cell fails unless a closed Metal1 ring over contacted p+ Activ encloses every device, every device of a kind has the same size, both ends of every row of a pair and the whole perimeter of an array hold dummies one pitch from their neighbours, and the centroid of each group lies within 5 nm of the centre of the dummy frame in both axes. A dummy may stand a tenth of the pitch off before it fails. The size is the channel of a MOS unit and the outline of an `npn13G2`, and dummies are held to it too. The frame is measured on the emitter windows and channels, which is why the array generator draws its dummies with their channels in line with the active units'. `make structure` runs the check on every pair and array, and on every guard ring cell with `--ring-only`.

One case that the check passes wrongly is kept as a listed miss in its tests. A pair with four A devices against two B devices on one centroid passes, because group sizes are not compared, as arrays and mirrors have unequal groups by design.
