# rdp layout primitive library

`rdp` is a Tcl package that runs inside Magic with the kit's `ihp-sg13g2.magicrc`. Each generator takes a cell name and options, checks every option before it draws, and writes `build/prims/CELL.gds` and `build/prims/CELL.spice`. The subcircuit is written from the options and never from the drawn shapes, so that LVS compares two independent descriptions. A bad option stops the generator with one line that names the option, and no file is written.

A cell is built from the size list `lib/rdp/cells.tcl` by

    RDP_CELL=rdp_npn_pair_x4 magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc lib/rdp/make.tcl

or any call directly, with `RDP_CALL="rdp::npn_pair my_pair -devices 6"`. `RDP_OUT` moves the output folder. Lengths are in um on the 5 nm grid.

Option values are plain decimals. A count is written in decimal digits with an optional sign, and a length may add a point and an exponent (`10.005`, `1e1`). A leading zero, a hexadecimal or octal prefix, `NaN`, `Inf` and a number too large for a double are option errors.

## rdp::guard_ring

A closed p+ substrate ring of Activ, pSD, contacts and Metal1 on `VSS`. Contacts run along every side.

| option | meaning | default | range |
|---|---|---|---|
| `-width` | inner width | | 1 to 500 um |
| `-height` | inner height | | 1 to 500 um |
| `-ring` | ring width | 0.6 um | 0.3 to 5 um |

The only port is `VSS`, labelled on the ring's Metal1 at its lower left corner.

A ring has no electrical row. `signoff` refuses LVS on a cell whose schematic holds no device, so `tests/test_guard_ring.py` extracts each ring with Magic and requires one `VSS` port and no device, and the structure check requires the ring to be closed.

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

Each terminal has two Metal2 buses, 1 um apart, which swap tracks at the centre of the row. Left of the centre `CA` runs on the inner collector track and `CB` on the outer one, and right of it the two change places. The bases do the same below the row, with `BB` inner on the left. The row is a palindrome, so each side has as many risers to the inner track as to the outer one, and crosses the other side's bus under as many risers. At the crossover the net that starts inside (`CA`, `BB`) bridges on Metal3 over the other's Metal2 jog. The pins are on the left end of each bus.

The pair bench drives each pair with 0.3 V between its bases, a common mode 0.25 V below `VDD` and 50 uA for each device. The share of the tail current left in the off collector is at most 0.1 % at every corner.

| corner | off share | collector-emitter voltage |
|---|---|---|
| tt | 0.0013 % | 0.89 V |
| slow | 0.025 % | 0.80 V |
| fast | 0.00005 % | 0.95 V |

![Share of the tail current in CA against the differential base drive](figures/pair_steering.svg)

The steering curve is drawn by `make plots` on the cells extracted in the last sign-off run, with 400 uA in the tail of `rdp_npn_pair_x4`.

The figures come from `signoff run signoff/prims.toml` on the extracted cells. A plain exponential with the thermal voltage alone gives 0.0009 % at tt and 0.016 % at slow, and the simulated shares imply an ideality of 1.03 at tt and 1.05 at slow.

The crossing corners were run once on the pair bench, outside CI, with `signoff sim benches/prims/crossings.toml pair --corner NAME`. Every crossing meets the row.

| crossing | off share | collector-emitter voltage |
|---|---|---|
| slow_cold | 0.00005 % | 0.96 V |
| fast_hot_low | 0.024 % | 0.78 V |
| slow_mos_fast_passive | 0.0014 % | 0.90 V |
| fast_mos_slow_passive | 0.0013 % | 0.88 V |
| skew_sf | 0.024 % | 0.79 V |
| skew_fs | 0.024 % | 0.79 V |

### Collector capacitance

The same bench measures the capacitance at each collector with a 10 MHz signal on its meter source, once with its side on and once with it off, while the bases and the other collector are held. The row `collector_balance` allows 2 % between `CA` and `CB` against their mean, in either state. At tt `signoff sim signoff/prims.toml pair --corner tt` gives the values below.

| cell | on, `CA` | on, `CB` | off, `CA` | off, `CB` | largest difference |
|---|---|---|---|---|---|
| `rdp_npn_pair_x2` | 9.545 fF | 9.453 fF | 9.853 fF | 9.773 fF | 0.97 % |
| `rdp_npn_pair_x4` | 19.52 fF | 19.41 fF | 20.17 fF | 20.08 fF | 0.53 % |
| `rdp_npn_pair_x8` | 39.45 fF | 39.35 fF | 40.78 fF | 40.69 fF | 0.26 % |
| `rdp_npn_pair_x16` | 79.26 fF | 79.14 fF | 81.96 fF | 81.86 fF | 0.15 % |

Most of the remainder, about 0.09 fF in every size, comes from the crossover, where only `CA` has a Metal3 bridge, so its share falls with the length of the row. Over the three corners and the six crossings, run the same way, the largest difference is 1.04 % (fast). The earlier routing, with the B buses outboard of the A buses along the whole row, gave -5.7 to -9.0 % when the same deck ran on the cells that the previous sign-off run had extracted, so the row sees that fault.

The bench's figure agrees with the extracted capacitors. With its side on, the collector's coupling to `E` is carried back to the collector by the on devices and drops out, so the bench should read the schematic's device capacitance plus the wiring to `VSS`, to the other collector and to its own base. For `rdp_npn_pair_x16` at tt, from the extracted netlist of that run and from the bench on the schematic (`--schematic`):

| term | `CA` | `CB` |
|---|---|---|
| 16 devices, schematic | 44.946 fF | 44.946 fF |
| wiring to `VSS` | 16.598 fF | 16.481 fF |
| wiring to the other collector | 17.455 fF | 17.455 fF |
| wiring to its base | 0.270 fF | 0.270 fF |
| sum, side on | 79.269 fF | 79.152 fF |
| bench, side on | 79.258 fF | 79.141 fF |
| wiring to `E`, added with the side off | 3.431 fF | 3.444 fF |

Off, the devices' own capacitance falls with the lower base voltage, so only the difference is checked there. By hand it is 0.117 - 0.013 = 0.104 fF, and the bench gives 81.959 - 81.855 = 0.104 fF.

## rdp::unit_array

R x C `sg13_lv_nmos` unit current sources in common-centroid order, with a ring of dummy units and a guard ring around the whole. Each unit comes from Magic's own device generator. The units are assigned to groups by weight. An even group holds pairs of units mirrored through the array centre, and the one odd group that an odd by odd array may hold owns the centre cell, so every group's centroid falls exactly on the centre and linear gradients cancel in every group.

The default placement starts from the row fill, in which the pairs are taken group after group in row order from the lower left, and improves it by swapping the owners of two pairs, which keeps every centroid exact. A swap is kept when it lowers a cost that weighs the groups' second moments (x squared, y squared and x y) against their share of the array, each group's balance between the two diagonals, the number of rows that each unary segment spans against a common target, routing tracks beyond the row fill's count in any row, and rows that the two smallest groups share. The search is deterministic and stops after 40 rounds or when no swap helps. `-placement rows` keeps the row fill.

The groups of the largest weight are the unary segments. The generator writes their switching order to `build/prims/CELL.order`, one name a line, for the decoder. Each segment is switched next when that keeps the running sum of the segments' moment errors closest to its straight line, so that a quadratic gradient does not build up into INL. With `-placement rows` the order is the fill order.

| option | meaning | default | range |
|---|---|---|---|
| `-rows` | active rows R | | 3 to 15 |
| `-columns` | active columns C | | 3 to 17 |
| `-width` | unit gate width W | 1.5 um | 1 to 4 um |
| `-length` | unit gate length L | 5 um | 2 to 8 um |
| `-groups` | group names and weights, adding up to R x C | | at most one odd weight |
| `-placement` | `spread` or `rows` | `spread` | |
| `-ring` | guard ring width | 0.6 um | 0.3 to 5 um |

| port | layer | function |
|---|---|---|
| one per group, by name | Metal2 | drains of the group's units, a trunk left of the array |
| `VB` | Metal2 | common gate, a trunk right of the array |
| `VSS` | Metal5, four pins | the VSS frame, tied to the guard ring under each pin |
| `VSS` | Metal1 | guard ring, dummies and substrate taps |

SPICE reads names without regard to case, so group names must differ in more than case and none may be `VB` or `VSS` in any case.

Each drain track runs the whole row above its units and each trunk the whole height of the array, so a group's drain capacitance follows the number of its tracks. The trunks alternate between the largest and the smallest groups, which keeps the binary groups apart.

### Sources and substrate ties

Each row has a p+ tap rail, which keeps every n+ Activ within the 20 um that LU.b allows, but no source touches it. Magic extracts contacted p+ diffusion as one substrate node without resistance, so a source on a tap would be shorted to every other source in the extracted netlist. Each unit's source rises instead through Via1 to Via3 to a Metal4 strap over its row, one row pitch less 1 um wide. The straps end on a frame of Metal4 and Metal5, 4 um wide, over the guard ring. The frame is tied to the ring only under the four `VSS` pins at the middle of each side.

The DAC must join all four `VSS` pins on Metal5 or above, with a path from each pin to its own ground at least as wide as the frame, so that the frame is fed at the middle of every side. The array bench feeds it from the one `VSS` port of the extracted netlist, which adds a linear drop across the array that the point-symmetric groups cancel.

`tests/test_array_rails.py` runs `signoff extract` on `rdp_unit_array_15x17` and an operating point of the extracted netlist with every drain at 0.6 V. The source nodes of the 255 units spread over about 190 uV, and a copy of the netlist with every VSS resistor shorted, as when the sources sat on the taps, falls below the test's 1 uV and is caught. The same test compares the middle row's strap with a hand calculation. The strap is a resistor between the two frame bars, 124.38 um long and 3.55 um wide at 88 mohm a square, or 3.08 ohm, into which each of the 17 units sinks 3.965 uA at its via. Its bow at the centre against the straight line through the two end units, which leaves out the bars' own potentials and the via stacks, is 19.19 uV by hand and 19.23 uV in the extracted netlist.

### Figures

The unit-array bench runs the extracted `rdp_unit_array_15x17` over 40 mismatch samples at tt, with every drain at 0.6 V and `VB` from a diode-connected replica at 16 units' current. It estimates one unit's sigma in each sample from the spread of the 19 groups. `signoff run signoff/prims.toml` gives 1.02 % as the mean of the 40 estimates (row `unit_sigma`, at most 1.5 %) and 1.05 % as the spread of the one-unit `B0` group (row `lsb_sigma`, at most 1.5 %). `tools/size_dac.tcl` predicts 1.04 %, and `make sizing` holds the two within 20 %.

![Deviation of each group of the unit array, scaled to one unit, over the 40 samples](figures/unit_array_mc.svg)

The histogram, drawn by `make plots`, pools the 19 group deviations of the 40 samples of that run.

The same array, extracted with wire resistance, carries a systematic error from the drops along its straps and frame. The DC bench compares each group's current with its weight at the three corners, and the row `weight_error` allows 0.3 %. That keeps a 16-unit segment's systematic step error below 0.05 LSB, a tenth of the DNL row. The same run gives -0.016 % to +0.011 %, both at fast. The crossings, run once outside CI with `signoff sim benches/prims/crossings.toml array_dc --corner NAME`, give -0.016 % to +0.010 %, both at slow_cold.

The DC bench also drives each group's drain in turn with a 10 MHz signal and prints its capacitance, device and wiring together, with every other drain held. The values below are from the same sign-off run at tt. The three corners differ by less than 0.5 fF. The row fill, drawn with `-placement rows` and run through the same bench, is given for comparison.

| group | spread placement | row fill |
|---|---|---|
| `T01` to `T15` | 175.5 to 240.2 fF | 104.7 to 171.8 fF |
| `B3` | 126.6 fF | 75.4 fF |
| `B2` | 143.5 fF | 68.3 fF |
| `B1` | 95.5 fF | 65.1 fF |
| `B0` | 50.5 fF | 49.9 fF |

A segment of the spread placement spans four or five rows against two or three in the row fill, so it carries more track. The segments still differ by up to 37 %. A track carries 44 to 58 fF with its place in the channel, and the two segments that use the centre row have a fifth track. The binary groups carry more capacitance per unit than the segments.

The gradient study, `make gradient`, reads the units' places from the layout and prints the DAC's group errors, INL and DNL under a 1 mV threshold gradient in x, in y and in the shape of a bowl, with gm/Id at 6.96 /V. Both placements cancel the linear gradients exactly. The results under the bowl are in "rdp_dac8 sizing", section Gradients.

## rdp::cascode_mirror

A reference and one or two outputs, each a mirror device with a cascode above it, in two rows inside a guard ring. Every finger is a separate device from Magic's own generator. The mirror devices form the lower row and the cascodes the upper row, each cascode straight above its mirror finger, and both rows are interdigitated in the same order with dummies at both ends. The order is a palindrome, so the reference and every output share the row's centroid, and at most one group, the one with an odd count, takes the centre finger. An output has the reference's fingers times its ratio, so a ratio is legal only where that gives a whole number and the counts leave at most one odd.

The nmos mirror is `sg13_lv_nmos` on `VSS`, with `sg13_lv_nmos` or `sg13_hv_nmos` cascodes. The pmos mirror is `sg13_hv_pmos` throughout, on `VDD`, in an n-well with a well-tap ring on `VDD` inside the p+ guard ring.

Two topologies set the bias of the cascodes. In the stacked mirror the reference is two diodes in series. The mirror devices' gate `VB` is the reference's lower drain, and the cascodes' gate is `IN`, which also serves as the cascode bias of whatever the cell feeds. Every mirror device then sees `VB` on its drain, and `IN` sits one gate-source voltage of each device above the rail. In the wide mirror all gates are on `IN`. The cascode must be far wider for its length than the mirror device, so that it runs at a lower gate-source voltage and leaves the difference across the mirror device. The output then keeps its current to within that difference and one saturation voltage of the rail. With cascodes of the same kind and finger count as the mirror devices the difference stays near the mirror devices' saturation voltage, and in `rdp_iref_split` it is 0.36 V against 0.39 V at tt (`tests/test_mirror_hand.py::test_split_mirror_at_saturation_edge`). The reference and the outputs still see the same drain voltage, so the ratio holds, but the cascodes' mismatch then reaches the outputs ("rdp_dac8 sizing", section Predictions).

| option | meaning | default | range |
|---|---|---|---|
| `-polarity` | `nmos` or `pmos` | `nmos` | |
| `-topology` | `stacked` or `wide` | `stacked` | |
| `-fingers` | reference fingers | | 1 to 16 |
| `-ratios` | one or two output ratios | 1 | 32 fingers an output, 48 in all |
| `-width`, `-length` | mirror finger W and L | 1.5 um, 10 um | 0.5 to 10 um |
| `-cascode` | cascode device | `sg13_hv_nmos`, or `sg13_hv_pmos` for a pmos mirror | `sg13_lv_nmos`, `sg13_hv_nmos` for nmos, `sg13_hv_pmos` for pmos |
| `-cascode_width`, `-cascode_length` | cascode finger W and L | 2 um, 1 um | 0.5 to 10 um |
| `-dummies` | dummies at each end of each row | 1 | 1 to 4 |
| `-ring` | guard ring width | 0.6 um | 0.3 to 5 um |

| port | layer | function |
|---|---|---|
| `IN` | Metal3 | reference input and cascode gate |
| `VB` | Metal3 | mirror gate, stacked mirror only |
| `OUT1`, `OUT2` | Metal3 | outputs, cascode drains |
| `VDD` | Metal1 | well-tap ring, sources and dummies, pmos mirror only |
| `VSS` | Metal1 | guard ring and substrate, and for nmos the sources and dummies |

The mirror drains meet the cascode sources on Metal3 tracks between the rows, one for each group, and the cascode drains run to tracks above the upper row. Each row's gate rail leaves over the source column of its last finger, on a Metal2 jumper to the right of the dummies, so that no jumper passes a drain. The pins are at the left ends of the tracks.

### Figures

`rdp_dac_bias` and `rdp_iref_split` are measured as extracted cells by `benches/prims/mirror_mc.sp` and `benches/prims/mirror_dc.sp`, whose limits and reasons are in "rdp_dac8 sizing", section Bias mirror and splitter. `IREF` is 34.2 uA. The bias output is held at 1.2 V and the splitter outputs at 1.325 V, except where a row sweeps them. Each DC row runs at the four combinations of 2.375 and 2.625 V with -40 and 125 C, and the table gives the range over those four at each corner. `signoff run signoff/prims.toml` gives the values below.

| row | tt | slow | fast |
|---|---|---|---|
| `bias_in`, `IN` of `rdp_dac_bias` | 1.324 to 1.362 V | 1.425 to 1.459 V | 1.224 to 1.264 V |
| `bias_compliance` | 0.506 to 0.547 V | 0.540 to 0.580 V | 0.473 to 0.517 V |
| `bias_rout` | 20.1 to 27.4 Mohm | 20.6 to 28.0 Mohm | 19.5 to 26.3 Mohm |
| `split_compliance` | 1.77 to 2.16 V | 1.76 to 2.14 V | 1.78 to 2.17 V |
| `split_rout` | 9.28 to 13.5 Mohm | 8.60 to 12.0 Mohm | 10.1 to 15.6 Mohm |
| `split_error`, at 1.15 and 1.5 V | -0.132 to +0.045 % | -0.160 to +0.032 % | -0.106 to +0.057 % |

![OUT1 current of the splitter against its voltage at tt](figures/splitter_compliance.svg)

`make plots` draws the splitter's output current at tt on the cells extracted in the last sign-off run, at the four combinations of supply and temperature.

Over 40 mismatch samples at tt the output of `rdp_dac_bias` spreads by 0.336 % against `IREF` (row `bias_ratio_sigma`), and the splitter's outputs by 0.127 % each against its reference and 0.118 % against each other (rows `split_out1_sigma`, `split_out2_sigma`, `split_xy_sigma`).

The crossings, run once outside CI with `signoff sim benches/prims/crossings.toml mirror_dc --corner NAME`, each at the same four combinations of supply and temperature, meet every row. They give `IN` of `rdp_dac_bias` from 1.224 to 1.459 V, a splitter compliance of at least 1.76 V, output resistances of at least 8.60 Mohm and a split error from -0.160 to +0.057 %, all at the extremes that the corners already reach.

## rdp::rppd_pair

2N `rppd` segments of one width and length in one row, with dummy segments at both ends and a guard ring around the whole. Each segment comes from Magic's own resistor generator without contact bars, and a KLayout step adds EXTBlock inside each segment's cell, where Magic reads it back as a resistor. The segments of a side are in parallel. Their upper heads rise on Metal1 to two Metal2 buses above the row and their lower heads to two below, 2 um wide each, with the pins at the left ends.

The sides follow the Thue-Morse order, A B B A B A A B and so on, rather than A B B A repeated. Both orders put the two sides on one centroid, but the Thue-Morse order also gives them equal second moments. The drop along a bus grows with the square of a segment's distance from the pin. The layout of commit 781605b, with A B B A repeated and 1 um buses, gave the two sides of the DAC's load -0.45 to -0.57 % apart at the three corners under the resistor bench with wire resistance, and the present layout gives -0.004 to -0.007 % (row `load_balance` below). Side A takes the inner bus above and the outer bus below, and side B the reverse, so every segment has one short and one long riser.

| option | meaning | default | range |
|---|---|---|---|
| `-segments` | segments per side N | | even, 2 to 16 |
| `-width` | segment width | 2 um | 2 to 20 um, on the 10 nm grid |
| `-length` | segment length between the heads | 10 um | 1 to 50 um, on the 10 nm grid |
| `-dummies` | dummy segments at each end | 1 | 1 to 4 |
| `-ring` | guard ring width | 0.6 um | 0.3 to 5 um |

Magic's generator rounds a segment to 10 nm, so a width or length between steps is an option error rather than a resistor other than the netlist says. The guard ring and the segments' substrate terminals are `VSS`.

| port | layer | function |
|---|---|---|
| `A1`, `B1` | Metal2 | upper ends of side A and side B |
| `A2`, `B2` | Metal2 | lower ends of side A and side B |
| `VSS` | Metal1 | guard ring, dummies and substrate |

### Figures

The resistor bench feeds each side from a current source into its upper end, 0.5 mA for `rdp_dac_load`, 0.1 mA for `rdp_rppd_pair_x2` and 1 mA for `rdp_rppd_pair_x16`, and reads it through a meter at the lower end. `rdp_dac_load` and `rdp_rppd_pair_x2` are extracted with wire resistance, since the buses and risers are part of each resistor. `rdp_rppd_pair_x16` is extracted with capacitance only, because Magic takes over seven minutes over its resistance and its one row, the drift, does not rest on the wiring. With wire resistance its buses add about 43 % to its 41 ohm a side. The kit's value of a side is the sheet resistance of the corner times L over W plus 6 nm, and rzspec / W at each end, over the parallel segments. The bench compares each side with it at 27 C, and the drift is the change from -40 to 125 C against 27 C. `signoff run signoff/prims.toml` gives the values below.

| row | tt | slow | fast |
|---|---|---|---|
| `load_resistance`, `rdp_dac_load` against the kit's value | +2.73 % | +2.49 % | +3.03 to +3.04 % |
| `load_balance` | -0.0053 % | -0.0037 % | -0.0073 % |
| `load_drift` | +2.68 % | +2.71 % | +2.64 % |
| `x2_drift` | -0.54 % | -0.28 % | -0.83 % |
| `x16_drift` | +2.91 % | +2.92 % | +2.90 % |

At the corner's own temperature a side of `rdp_dac_load` is 104.1 ohm at tt, 116.2 ohm at slow and 93.4 ohm at fast. A side of `rdp_rppd_pair_x2` is 83.3 ohm at tt, and its two sides differ by 0.15 %, because four segments are too few for the Thue-Morse order to cancel the bus drop. A side of `rdp_rppd_pair_x16` is 40.8 ohm at tt without its wiring.

Over 40 mismatch samples at tt the two sides of `rdp_dac_load` differ with a sigma of 0.071 % (row `load_mismatch`, at most 0.12 %). The limits and their reasons are in "rdp_dac8 sizing", section Loads.

The crossings, run once outside CI with `signoff sim benches/prims/crossings.toml rppd_dc --corner NAME`, meet every row. They give `load_resistance` from +2.49 to +3.04 %, `load_balance` from -0.0071 to -0.0039 %, and drifts from -0.83 to +2.92 %.

`tests/test_rppd_hand.py` holds the bench to the kit's formula by hand on the schematic at tt, 101.33 ohm by hand for a side of the load against 101.28 ohm simulated, and the mismatch to the kit's coefficients, 0.078 % by hand for the difference of the two sides against 0.087 % over the 40 samples of the schematic (`signoff sim signoff/prims.toml rppd_mc --corner tt --schematic`).

## Sizes

The calls are listed once in `lib/rdp/cells.tcl`. The areas are the `area_um2` figures of the release attempt below.

| generator | cell | area |
|---|---|---|
| `rdp::guard_ring` | `rdp_guard_ring_w1h1` | 2.8 um2 |
| | `rdp_guard_ring_w10h6` | 82 um2 |
| | `rdp_guard_ring_w40h20` | 928 um2 |
| | `rdp_guard_ring_w500h500` | 260160 um2 |
| `rdp::npn_pair` | `rdp_npn_pair_x2` | 520 um2 |
| | `rdp_npn_pair_x4` | 839 um2 |
| | `rdp_npn_pair_x8` | 1477 um2 |
| | `rdp_npn_pair_x16` | 5499 um2 |
| `rdp::unit_array` | `rdp_unit_array_3x3` | 330 um2 |
| | `rdp_unit_array_7x9` | 5854 um2 |
| | `rdp_unit_array_15x17` | 10269 um2 |
| `rdp::cascode_mirror` | `rdp_cascode_mirror_n3` | 109 um2 |
| | `rdp_cascode_mirror_p48` | 19178 um2 |
| | `rdp_dac_bias` | 4245 um2 |
| | `rdp_iref_split` | 3710 um2 |
| `rdp::rppd_pair` | `rdp_rppd_pair_x2` | 281 um2 |
| | `rdp_rppd_pair_x16` | 61223 um2 |
| | `rdp_dac_load` | 3733 um2 |

## Release

`signoff run signoff/prims.toml --release` ends in `SIGNOFF FAIL prims (not signed off): 5 passed; failed: lvs; not applicable: lef, rebuilt, goals`. DRC, extraction, the 22 specification rows at every corner and the fault pass. LVS fails only on the four guard ring cells, whose schematic holds no device, and which `signoff` refuses to compare. That item stays open under its `tool:` row in `signoff/pending`, with `tests/test_guard_ring.py` and the structure check in its place, and it holds the release back, since a release allows no open row. Release 1 is otherwise complete.

## Structure check

`tools/structure.py` reads a generated GDS and finds the devices from the layout's recognition layers. An `npn13G2` is a TRANS outline around an emitter window, and an `sg13_lv_nmos` is GatPoly over Activ that is neither p+ nor blocked, so the tap rails never count. Devices are grouped by the net of their collector or drain, taken from KLayout's connectivity from the contacts up to Metal5 and not from the generator's options. For a MOS unit the drain is the source or drain terminal that is not on the ring's net, and a device with every terminal on that net is a dummy. A unit whose source reaches the ring only through its Metal4 strap and the Metal4 and Metal5 frame is resolved in the same way as one tied to a tap rail on Metal1.

A cell fails unless a closed Metal1 ring over contacted p+ Activ encloses every device, every device of a kind has the same size, both ends of every row of a pair and the whole perimeter of an array hold dummies on the device pitch, and the centroid of each group lies within 5 nm of the common centroid in both axes. The size of an `npn13G2` is the width and length of its emitter window together with its TRANS outline, and the size of a MOS unit is the W and L of its gate. Dummies are held to the same size. The generators draw every dummy exactly on the pitch, so a dummy fails when it stands more than one grid step (5 nm) off its place, and the fault names the dummy rather than a group.

The guard ring is the merged Metal1 polygon that encloses every device. Its outline must fill its bounding box, so that each of the four sides runs unbroken along the outer edge, and the p+ Activ loop under it must do the same. The tap rails of an array cross every row gap and touch both sides of the ring, so when the bottom side is missing or cut the row-0 rail still closes a loop around the devices. That rail lies set back from the outer edge, though, and the fault names the stretch of the edge left open. The check therefore expects a rectangular ring, as the generators draw it. A side may be narrower than the others as long as it stays whole, and the contacts may sit anywhere on the p+ loop.

The places come from a lattice fitted to all devices, dummies included. Its pitch is the median step along the rows and columns, and its origin is the median of each position less its index times the pitch. The common centroid is the middle of the places that the active devices hold, so a displaced dummy, device or group that holds fewer than half of the devices is charged with its own offset and does not move the reference for the others. The lattice is measured on the emitter windows and channels, which is why the array generator draws its dummies with their channels in line with the active units'. `make structure` runs the check on every npn pair, resistor pair and array, on every mirror with `--mirror`, and on every guard ring cell with `--ring-only`.

The cascode mirrors are checked with `--mirror`. The check tells an `sg13_hv_nmos` or `sg13_hv_pmos` from a thin-oxide device by the ThickGateOx over its gate and a pmos by the n-well, as the kit's LVS deck does, and takes each row of a mirror on its own. A row must hold one kind and size of device, dummies at both ends tied off whole, and every group of the row on the row's centroid within 5 nm. The dummies of an nmos mirror tie to the guard ring, and those of a pmos mirror to the well-tap ring, a closed Metal1 loop over n+ Activ inside the n-well, which is found in the same way as the guard ring. A cascode has neither side on the rail, so its source is the side that is fewer channels away from the rail.

An `rppd` segment is found as the kit's LVS deck finds it, a body of PolyRes, pSD and SalBlock outside nSD and its block, with a GatPoly head at each end reached through contacts. EXTBlock plays no part, so the check sees the same segments with or without it, and PolyRes that forms no body is a failure. The segments are grouped by the net of their upper head, a segment with either head on the ring is a dummy that must be tied off whole, and the size is the W and L of the body. A resistor pair then follows the rules of an npn pair.

Group sizes are compared too. A pair must have groups of equal size. A mirror's counts come from the netlist that the generator writes beside the GDS, and each drain net of the layout must hold as many devices of each kind as the netlist puts on it. A net with no label in the layout, such as a mirror device's drain under its cascode, is matched to the netlist net that joins the same labelled nets. A missing or garbled netlist, a subcircuit of another name, an unknown model or a net that matches no netlist net, or more than one, is a failure. An array's groups differ by design and have no count check.

A mirror's devices are also held to the netlist's W and L within 5 nm, and each device's gate to the net that the netlist gives it, matched as the drain nets are. Every row of a pair, a resistor pair or a mirror must hold as many dummies at one end as at the other.

Two cases that the check passes wrongly are kept as listed misses in its tests. An array whose guard ring has lost its bottom side together with the ends of both sides below the row-0 tap rail passes, once for each of the two array sizes, because nothing of the ring then reaches past the rail, which reads as a bottom side 0.3 um wide.
