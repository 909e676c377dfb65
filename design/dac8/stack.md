# rdp_dac8 rotator stack budget

This record sets the DAC's full-scale span and load from the rotator stack that the DAC drives (rule D2). The stack is drawn in `benches/dac/stack.sp` from kit devices on the bench side, with the DAC's drawn loads `rdp_dac_load` and bench-side current sources for the DAC's full-scale current. The budget closes at all four combinations of 2.375 and 2.625 V with -40 and 125 C at tt, slow and fast. The DAC keeps its drawn loads and a span near 0.2 V.

## Stage as drawn

Each DAC output drives an `npn13G2` emitter follower, and the followers drive a degenerated `npn13G2` tail pair. The pair's collectors are the emitters of the LO quad, whose collectors sit on the modulator loads to `VDD`. The LO is taken at its DC level, switched fully to one side.

| part | device | value | bias |
|---|---|---|---|
| DAC output | `rdp_dac_load`, 1 mA bench-side full-scale current | 101.3 ohm a side on the schematic, 104.1 ohm extracted at tt | one side carries the whole current at each end code |
| follower | `npn13G2`, Nx 1, collector at `VDD` | | 100 uA from an `sg13_hv_nmos` sink, W 10 um, L 2 um, 2 fingers |
| tail pair | `npn13G2`, Nx 1 | | 150 uA a side at midscale |
| degeneration | `rppd`, W 2 um, L 7.445 um | 1.0 kohm a side, 0.15 V at midscale | |
| tail source | `sg13_hv_nmos`, W 60 um, L 2 um, 12 fingers | | 300 uA, gate from a diode of the same size fed by a bench-side 300 uA |
| LO quad | four `npn13G2`, Nx 1 | high base at `VDD` - 0.2 V, low base 0.3 V below it | |
| modulator load | `rppd`, W 2 um, L 12.59 um | 1.67 kohm a side, 0.25 V at midscale | |

The sinks' gate comes from a diode of their size fed by a bench-side 100 uA. The resistor lengths follow from the typical sheet resistance, so the drops move with the corner and temperature as drawn resistors do. The deck sets `.option rshunt=1e12`, without which the kit's self-heating `npn13G2` leaves the operating point unsolved at slow, 2.625 V and 125 C.

## Choices

The differential span is twice the load times the 1 mA full-scale current. Both outputs rest at `VDD` less the load times their share of the current, so the output common mode is `VDD` less a quarter of the span at every code. The tail node follows that common mode less the two base-emitter drops and the degeneration drop, so at the end codes the tail source loses a quarter of the span and the whole degeneration drop.

The degeneration drop is tied to the span. A pair with a drop V_D a side at midscale, driven by half the span at an end code, steers a share x = (span / 2) / (2 (V_D + V_T)) of its tail and compresses by V_T x^2 / (3 (V_D + V_T)) against a straight line. At a 0.2 V span and 0.15 V of degeneration, x is 0.28 and the compression 0.34 % at -40 C and 0.46 % at 125 C. A compression c of both weights moves the phase by at most c / 4 radian, here at most 0.066 degree, small beside the 0.7 degree row even where the ROM does not correct its change with temperature. The sweep keeps this ratio, with the degeneration drop at 0.75 times the span.

The tail current is 300 uA and the followers run at 100 uA, the probe's two currents. A budget that closes at 300 uA also closes at any smaller tail current that the modulator's design settles on in release 4, since the base-emitter drops only shrink. The LO level and the modulator load share the room between the quad's emitters and `VDD`, which is two hot base-emitter drops less the load drop. The LO high level at 0.2 V below `VDD` and a load drop of 0.25 V at midscale leave both the pair and the quad near 0.5 V at 125 C.

A collector-emitter voltage of at least 0.4 V is required of every conducting `npn13G2`. In the kit's model the collector current at 150 uA falls by 10 % and the base current rises by 10 % only below 0.08 to 0.12 V from -40 to 125 C (a hand sweep of one device at hbt_wcs), so 0.4 V leaves some 0.3 V for the LO and output swing that the DC budget does not hold. The MOS sources are judged by their drain-source voltage over the model's saturation voltage, which must stay positive.

## Span sweep

The span was swept from 0.1 to 0.5 V on the extracted load in series with a bench-side trim resistor, with the degeneration drop at 0.75 times the span. The table gives the worst value of each figure over the twelve points, the four supply and temperature extremes at tt, slow and fast. Only the tail source's margin moves, by about 1 V per volt of span, and it is least at slow, 2.375 V and -40 C at every span. The followers' voltages grow by half the span, and the pair and the quad do not move, since the side that carries most current has its output at `VDD`.

| span | `tail_margin_v` | `sink_margin_v` | `pair_vce_v` | `quad_vce_v` | `follower_vce_v` | `vce_max_v` |
|---|---|---|---|---|---|---|
| 0.10 V | 0.210 V | 1.024 V | 0.481 V | 0.582 V | 0.681 V | 0.920 V |
| 0.15 V | 0.158 V | 1.000 V | 0.481 V | 0.579 V | 0.681 V | 0.945 V |
| 0.20 V | 0.107 V | 0.975 V | 0.481 V | 0.578 V | 0.681 V | 0.970 V |
| 0.25 V | 0.057 V | 0.950 V | 0.481 V | 0.577 V | 0.681 V | 0.995 V |
| 0.30 V | 0.008 V | 0.925 V | 0.481 V | 0.577 V | 0.681 V | 1.020 V |
| 0.35 V | -0.037 V | 0.900 V | 0.481 V | 0.577 V | 0.681 V | 1.044 V |
| 0.40 V | -0.077 V | 0.875 V | 0.481 V | 0.577 V | 0.681 V | 1.069 V |
| 0.50 V | -0.137 V | 0.825 V | 0.481 V | 0.577 V | 0.681 V | 1.119 V |

The largest span that closes is 0.30 V. The study deck `benches/dac/stack_sweep.sp` is the bench with the trim resistors and an `alterparam` loop over the span, run once outside CI with `signoff sim benches/dac/study.toml sweep --corner NAME` at tt, slow and fast.

## Chosen span

The DAC keeps `rdp_dac_load`. Its 104.1 ohm a side extracted at tt gives a span of 0.208 V, from 0.187 to 0.232 V over the resistor corners, and an output common mode of `VDD` - 0.052 V at tt. At 0.2 V the tail source keeps 0.105 V over its saturation at the worst point, which is left for what the bench does not hold, the spread of `IREF`, the tail mirror's ratio and the LO level. A span near the 0.30 V limit would lower the modulator's offset against the weight, but would leave the tail source nothing for those.

| quantity | value |
|---|---|
| span at tt and 27 C | 0.208 V, 2 x 104.1 ohm x 1 mA |
| load | `rdp_dac_load`, 101.3 ohm a side on the schematic, 104.1 ohm extracted |
| output common mode | `VDD` - span / 4, 2.448 V at tt |
| lowest output, at an end code | `VDD` - span / 2 |

## Budget at the chosen span

Each figure is the worst of both end codes and both sides at that point. `vce_max_v` counts every `npn13G2` of the stack, the quad's off devices too.

| corner | VDD | temperature | `tail_margin_v` | `sink_margin_v` | `pair_vce_v` | `quad_vce_v` | `follower_vce_v` | `vce_max_v` |
|---|---|---|---|---|---|---|---|---|
| tt | 2.375 V | -40 C | 0.143 V | 0.995 V | 0.654 V | 0.757 V | 0.854 V | 0.957 V |
| tt | 2.375 V | 125 C | 0.360 V | 1.025 V | 0.490 V | 0.596 V | 0.690 V | 0.796 V |
| tt | 2.625 V | -40 C | 0.390 V | 1.245 V | 0.654 V | 0.753 V | 0.854 V | 0.957 V |
| tt | 2.625 V | 125 C | 0.608 V | 1.275 V | 0.490 V | 0.594 V | 0.690 V | 0.796 V |
| slow | 2.375 V | -40 C | 0.105 V | 0.971 V | 0.661 V | 0.735 V | 0.861 V | 0.974 V |
| slow | 2.375 V | 125 C | 0.311 V | 0.993 V | 0.502 V | 0.578 V | 0.701 V | 0.817 V |
| slow | 2.625 V | -40 C | 0.351 V | 1.220 V | 0.661 V | 0.731 V | 0.861 V | 0.974 V |
| slow | 2.625 V | 125 C | 0.559 V | 1.243 V | 0.502 V | 0.576 V | 0.702 V | 0.817 V |
| fast | 2.375 V | -40 C | 0.178 V | 1.019 V | 0.648 V | 0.780 V | 0.848 V | 0.941 V |
| fast | 2.375 V | 125 C | 0.404 V | 1.055 V | 0.481 V | 0.617 V | 0.681 V | 0.777 V |
| fast | 2.625 V | -40 C | 0.426 V | 1.268 V | 0.649 V | 0.777 V | 0.848 V | 0.941 V |
| fast | 2.625 V | 125 C | 0.652 V | 1.304 V | 0.482 V | 0.616 V | 0.681 V | 0.777 V |

| row | figure | limit |
|---|---|---|
| `stack_tail` | `stack.tail_margin_v` | at least 0 V |
| `stack_sink` | `stack.sink_margin_v` | at least 0 V |
| `stack_pair` | `stack.pair_vce_v` | at least 0.4 V |
| `stack_quad` | `stack.quad_vce_v` | at least 0.4 V |
| `stack_follower` | `stack.follower_vce_v` | at least 0.4 V |
| `stack_vce` | `stack.vce_max_v` | at most 1.5 V |

The budget closes. The least headroom is the tail source's 0.105 V at slow, 2.375 V and -40 C, and the largest collector-emitter voltage is 0.974 V, a follower at slow and -40 C. Every figure comes from `signoff sim signoff/dac.toml stack` at the three corners on the extracted `rdp_dac_load`, and `signoff run signoff/dac.toml` judges the rows above in CI.

`tests/test_stack_hand.py` holds the bench to a hand sum at slow, 2.375 V and -40 C on the schematic. The follower whose output sits at `VDD` keeps one base-emitter drop of a diode-connected `npn13G2` at 100 uA, 0.8605 V, and the tail pair under it keeps that drop less the LO offset, since the pair and the quad device above it carry one current. The bench agrees within 0.4 mV.
