# rdp_dac8 decoder

`rdp_dac8_decoder` in `design/dac8/rdp_dac8_decoder.spice` turns the 8-bit input code into one line a segment for the 15 thermometer and the 4 binary segments. It is static CMOS on `VDDD`, 1.2 V nominal and 1.08 to 1.32 V, and holds 228 `sg13_lv_nmos` and `sg13_lv_pmos` devices and no ideal element.

## Function

D7 to D4 form the MSB value m, 0 to 15. Thermometer line k is set when m is at least k, and drives the k-th segment of the array's switching order given in "rdp_dac8 analog core", section Design, so that `T02` is on from m = 1 and `T05` only at m = 15. `B3` to `B0` follow D3 to D0. Each output `OFF_x` is high while segment x is off and low while it is on, so a set line or bit pulls its output low. Each line runs about 120 um over a grounded shield to its segment driver, which makes the complementary pair locally ("rdp_dac8 segment drivers").

| port | direction | function |
|---|---|---|
| `D0` to `D7` | in | code, `D7` the most significant bit |
| `OFF_T01` to `OFF_T15` | out | thermometer segment lines in numeric order, low while the segment is on |
| `OFF_B3` to `OFF_B0` | out | binary segment lines, weights 8 to 1, low while the segment is on |
| `VDDD` | supply | 1.08 to 1.32 V |
| `VSS` | ground | |

## Design

Every segment sees five stages from its D input, an input buffer of two inverters, a line gate or a bit inverter, and a line driver of two inverters. At the 127 to 128 step, where the four binary segments turn off and line 8 turns on, all five therefore switch together, and the same holds at every step from 16k - 1 to 16k.

| stage | cell | devices, L 0.13 um |
|---|---|---|
| input buffer, one a bit | `rdp_dec_buffer` | nmos 1 um and pmos 2 um, then nmos 3 um and pmos 6 um in two fingers |
| thermometer line | `rdp_dec_line01` to `rdp_dec_line15` | one inverting gate of the buffered MSBs, table below |
| binary bit | `rdp_dec_inv` | nmos 0.28 um, pmos 0.62 um |
| load trim | kit devices as gate capacitance | nmos 18.49 um and pmos 36.98 um on each of D0 to D3, 4.22 and 8.44 um on D4, 0.37 and 0.75 um on D6, 1.43 and 2.87 um on D7 |
| line driver, one a segment | `rdp_dec_out` | nmos 0.8 um and pmos 1.6 um, then nmos 2 um and pmos 4 um in two fingers |

A line gate's output is low when its line is set. The line driver's first inverter is the size of the single output inverter that the line gates were trimmed against, so each gate still sees the load it was trimmed for, and the second inverter alone carries the route and the driver's input. The load trim gives every buffer the gate width of the most loaded one, the 56.37 um of nmos and pmos on D5, so that all eight bits reach the gates together.

In the table A to D are the buffered D7 to D4. The widths started from the drive of an inverter of nmos 0.5 um and pmos 1 um, scaled by the depth of each stack. They were first trimmed in the decoder bench at tt, at ss with -40 C and 1.08 V, and at ff with -40 C and 1.32 V, until every line and bit crossed within a few ps of the others. From that trim the widths of the line gates and of the bit inverter were scaled, those of the four-input lines the most, and the load trim recomputed, until in the whole DAC the bases of the segments that switch at each carry from 16k - 1 to 16k, line k's and the four binary ones, crossed within 15 ps at tt, slow, fast and `slow_cold` ("rdp_dac8 schematic", section Settling). The gates are thus sized for the whole DAC with its drivers and switch pairs, not for the decoder bench alone. In each stack the input that changes at the line's own step sits next to the output, where the inner nodes below it are already at the rail when it switches.

| line | segment | gate | nmos W, um | pmos W, um |
|---|---|---|---|---|
| 1 | `T02` | not (A + B + C + D) | A B C D 0.98 | A B C D 7.08 |
| 2 | `T01` | not (A + B + C) | A B C 0.73 | A B C 3.68 |
| 3 | `T07` | not (A + B + C D) | A B 0.91, C D 1.8 | A B C D 6.03 |
| 4 | `T09` | not (A + B) | A B 0.62 | A B 1.96 |
| 5 | `T08` | not (A + B (C + D)) | A 0.7, B C D 1.41 | A C D 4.85, B 2.43 |
| 6 | `T04` | not (A + B C) | A 0.53, B C 1.06 | A B C 2.23 |
| 7 | `T06` | not (A + B C D) | A 0.61, B C D 1.84 | A B C D 3.08 |
| 8 | `T13` | not (A) | A 0.55 | A 0.92 |
| 9 | `T03` | not (A (B + C + D)) | A B C D 1.31 | A 1.52, B C D 4.56 |
| 10 | `T11` | not (A (B + C)) | A B C 0.95 | A 1.03, B C 2.07 |
| 11 | `T10` | not (A (B + C D)) | A C D 1.62, B 0.82 | A 1.31, B C D 2.63 |
| 12 | `T14` | not (A B) | A B 0.8 | A B 0.83 |
| 13 | `T15` | not (A B (C + D)) | A B C D 1.54 | A B 1.23, C D 2.45 |
| 14 | `T12` | not (A B C) | A B C 1.07 | A B C 0.87 |
| 15 | `T05` | not (A B C D) | A B C D 1.53 | A B C D 1 |

Where inputs of a held line change without changing the line, the line gate's output moves for a moment. The two inverters of the line driver hold the line within 0.1 % of `VDDD` through that.

## Bench

`benches/dac/decoder.sp` loads every line with 13 fF of route, a 120 um line over the grounded shield, and 5 fF for the segment driver's input. A dc sweep steps through the 256 codes and compares every line with its expected level, `VDDD` while its segment is off. It prints `decoder_wrong_outputs`, the number of lines more than 10 % of `VDDD` off their rail at any code, and `decoder_level_pct`, the largest distance of any line from its rail.

A transient then climbs a staircase through every step from 16k - 1 to 16k and back down, one step a nanosecond with 100 ps edges. Line k is timed at its own two steps and the binary segments at 127 to 128 and 128 to 127. Each line's 50 % crossing is printed against the 50 % point of the data edge, as `off_t02_up_ps`, `off_t02_down_ps` and so on, where up and down name the direction of the code. `decoder_skew_ps` is the largest spread of the 19 crossings of one direction, and `midscale_skew_ps` the same over `T13` and the binary segments, which switch together at midscale. `decoder_delay_ps` is the latest crossing. `decoder_held_pct` is the largest excursion of a thermometer line from its rail outside its own two steps.

## Figures

The figures come from `taskset -c 5,6,7 build/venv/bin/python -m pytest -q -p no:cacheprovider -s tests/test_dac_decoder.py tests/test_switching_order.py`, whose decoder fixture runs the bench once at each condition with the kit's `cornerMOSlv.lib` and prints them.

| figure | tt, 27 C, 1.2 V | ss, 125 C, 1.08 V | ff, -40 C, 1.32 V | ss, -40 C, 1.08 V (`slow_cold`) |
|---|---|---|---|---|
| lines off their rail | 0 | 0 | 0 | 0 |
| largest distance from the rail | 9.6e-06 % | 7.1e-05 % | 4.5e-06 % | 2.9e-07 % |
| skew, all segments at their steps | 10.4 ps | 15.9 ps | 7.0 ps | 11.0 ps |
| skew at 127 to 128 and back | 6.2 ps | 10.1 ps | 3.5 ps | 7.1 ps |
| delay, latest crossing | 279.4 ps | 423.9 ps | 195.1 ps | 423.7 ps |
| held line excursion | 0.06 % | 0.05 % | 0.05 % | 0.07 % |

The aim for the skew is below 30 ps at tt.

## Checks

`tests/test_dac_decoder.py` holds the levels at every code at the four conditions and the skew at tt to its aim. It takes the thermometer order from the order file that the array generator writes, and `tests/test_switching_order.py` holds the netlist's line drivers, the bench's segment loops and the line table above to that file. A copy with lines 1 and 2 swapped gives 2 wrong outputs, a copy whose B2 line driver takes the bit without its inversion gives 1, and a copy with the `OFF_B0` pin missing does not run. The printed skew must equal the spread recomputed from the printed crossings, and 40 fF added on `OFF_T02` or on `OFF_B0`, the first and the last line that the bench compares, must make that line the latest and raise the skew by more than 15 ps.

The same file sums the gate width on each buffered bit through the netlist's cells and holds every bit within 0.02 um of D5's. A trim device 0.03 um too wide or too narrow, one left out, or one added on D5 fails that check, and one 0.01 um too wide does not.

The hand figure is the second inverter of one line driver on its own, driven by a 10 ps edge at tt. It switches the 13 fF of route, the 5 fF of driver input and about 1 fF per um of its own 6 um of drain, 24 fF. With on currents of 847 uA for the nmos and 835 uA for the pmos, C V / (2 I) gives 17.0 ps falling and 17.2 ps rising, against 24.6 and 24.7 ps simulated. The test holds them within a factor of 2.
