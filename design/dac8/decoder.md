# rdp_dac8 decoder

`rdp_dac8_decoder` in `design/dac8/rdp_dac8_decoder.spice` turns the 8-bit input code into the ON and OFF drive of the 15 thermometer and the 4 binary segments. It is static CMOS on `VDDD`, 1.2 V nominal and 1.08 to 1.32 V, and holds 226 `sg13_lv_nmos` and `sg13_lv_pmos` devices and no ideal element.

## Function

D7 to D4 form the MSB value m, 0 to 15. Thermometer line k is on when m is at least k, and drives the k-th segment of the array's switching order given in "rdp_dac8 analog core", section Design, so that `ON_T02` is on from m = 1 and `ON_T05` only at m = 15. `ON_B3` to `ON_B0` follow D3 to D0. Every OFF output is the complement of its ON output, and a segment whose ON is high steers its current to `OUTN`.

| port | direction | function |
|---|---|---|
| `D0` to `D7` | in | code, `D7` the most significant bit |
| `ON_T01`, `OFF_T01` to `ON_T15`, `OFF_T15` | out | thermometer segment drive, pairs in numeric order |
| `ON_B3`, `OFF_B3` to `ON_B0`, `OFF_B0` | out | binary segment drive, weights 8 to 1 |
| `VDDD` | supply | 1.08 to 1.32 V |
| `VSS` | ground | |

The bench loads each output with 5 fF, the gate of an `sg13_hv_nmos` of W 2 um and L 0.45 um. The drivers' pair devices are W 4 um, about twice that load, which the whole DAC's settle bench carries ("rdp_dac8 schematic", section Settling).

## Design

Every segment sees four stages from its D input, an input buffer of two inverters, a line gate or a bit inverter, and an output stage. At the 127 to 128 step, where the four binary segments turn off and line 8 turns on, all five therefore switch together, and the same holds at every step from 16k - 1 to 16k.

| stage | cell | devices, L 0.13 um |
|---|---|---|
| input buffer, one a bit | `rdp_dec_buffer` | nmos 1 um and pmos 2 um, then nmos 3 um and pmos 6 um in two fingers |
| thermometer line | `rdp_dec_line01` to `rdp_dec_line15` | one inverting gate of the buffered MSBs, table below |
| binary bit | `rdp_dec_inv` | nmos 0.35 um, pmos 0.78 um |
| load trim | kit devices as gate capacitance | nmos 14.29 um and pmos 28.57 um on each of D0 to D3, 3.78 and 7.56 um on D4, 0.85 and 1.69 um on D7 |
| output stage, one a segment | `rdp_dec_out` | ON inverter of nmos 0.8 um and pmos 1.6 um, transmission gate of nmos 0.46 um and pmos 0.41 um from the line to OFF |

A line gate's output is low when its line is on. The output inverter makes ON from it, and an always-on transmission gate passes it to OFF with about the inverter's delay, so that ON and OFF cross near the same time. The load trim gives every buffer the gate width of the most loaded one, the 43.99 um on D5, so that all eight bits reach the gates together.

In the table A to D are the buffered D7 to D4. The widths started from the drive of an inverter of nmos 0.5 um and pmos 1 um, scaled by the depth of each stack. They were then trimmed in the decoder bench at tt, at ss with -40 C and 1.08 V, and at ff with -40 C and 1.32 V, until every line and bit crossed within a few ps of the others. In each stack the input that changes at the line's own step sits next to the output, where the inner nodes below it are already at the rail when it switches.

| line | segment | gate | nmos W, um | pmos W, um |
|---|---|---|---|---|
| 1 | `T02` | not (A + B + C + D) | A B C D 0.71 | A B C D 4.51 |
| 2 | `T01` | not (A + B + C) | A B C 0.63 | A B C 3.04 |
| 3 | `T07` | not (A + B + C D) | A B 0.63, C D 1.25 | A B C D 3.75 |
| 4 | `T09` | not (A + B) | A B 0.58 | A B 1.86 |
| 5 | `T08` | not (A + B (C + D)) | A 0.57, B C D 1.14 | A C D 3.49, B 1.75 |
| 6 | `T04` | not (A + B C) | A 0.49, B C 0.98 | A B C 1.98 |
| 7 | `T06` | not (A + B C D) | A 0.5, B C D 1.51 | A B C D 2.35 |
| 8 | `T13` | not (A) | A 0.55 | A 0.92 |
| 9 | `T03` | not (A (B + C + D)) | A B C D 1.11 | A 1.15, B C D 3.44 |
| 10 | `T11` | not (A (B + C)) | A B C 0.91 | A 0.94, B C 1.89 |
| 11 | `T10` | not (A (B + C D)) | A C D 1.39, B 0.7 | A 1.09, B C D 2.18 |
| 12 | `T14` | not (A B) | A B 0.8 | A B 0.83 |
| 13 | `T15` | not (A B (C + D)) | A B C D 1.34 | A B 1.06, C D 2.12 |
| 14 | `T12` | not (A B C) | A B C 1.07 | A B C 0.84 |
| 15 | `T05` | not (A B C D) | A B C D 1.44 | A B C D 0.92 |

Where inputs of a held line change without changing the line, the line gate's output moves for a moment. The ON inverter holds its output within 0.7 % of `VDDD`, but OFF follows the line through the transmission gate and moves by up to 15 % of `VDDD`. The switch driver has to tolerate that pulse on its OFF input.

## Bench

`benches/dac/decoder.sp` loads every output with 5 fF. A dc sweep steps through the 256 codes and compares every output with its expected level. It prints `decoder_wrong_outputs`, the number of outputs more than 10 % of `VDDD` off their rail at any code, and `decoder_level_pct`, the largest distance of any output from its rail.

A transient then climbs a staircase through every step from 16k - 1 to 16k and back down, one step a nanosecond with 100 ps edges. Line k is timed at its own two steps and the binary segments at 127 to 128 and 128 to 127. Each crossing of an output's 50 % point is printed against the 50 % point of the data edge, as `on_t02_up_ps` and so on. `decoder_skew_ps` is the largest spread of the 38 crossings of one direction, and `midscale_skew_ps` the same over `T13` and the binary segments, which switch together at midscale. `decoder_delay_ps` is the latest crossing. `decoder_held_on_pct` and `decoder_held_off_pct` give the largest excursion of a held line's outputs outside its own steps.

## Figures

The figures come from `build/venv/bin/python -m pytest -q -p no:cacheprovider -s tests/test_dac_decoder.py`, whose first fixture runs the bench once at each condition with the kit's `cornerMOSlv.lib` and prints them.

| figure | tt, 27 C, 1.2 V | ss, 125 C, 1.08 V | ff, -40 C, 1.32 V | ss, -40 C, 1.08 V (`slow_cold`) |
|---|---|---|---|---|
| outputs off their rail | 0 | 0 | 0 | 0 |
| largest distance from the rail | 0.00009 % | 0.0027 % | 0.096 % | 0.0007 % |
| skew, all segments at their steps | 6.0 ps | 8.2 ps | 10.8 ps | 19.3 ps |
| skew at 127 to 128 and back | 3.2 ps | 6.1 ps | 5.3 ps | 10.1 ps |
| delay, latest crossing | 238.4 ps | 363.3 ps | 167.7 ps | 373.6 ps |
| held ON excursion | 0.61 % | 0.61 % | 0.70 % | 0.64 % |
| held OFF excursion | 13.3 % | 13.2 % | 13.4 % | 15.0 % |

The aim for the skew is below 30 ps at tt.

## Checks

`tests/test_dac_decoder.py` holds the levels at every code at the four conditions and the skew at tt to its aim. A copy with lines 1 and 2 swapped gives 4 wrong outputs, a copy whose B2 output stage takes the bit without its inversion gives 2, and a copy with the `OFF_B0` pin missing does not run. The printed skew must equal the spread recomputed from the printed crossings, and 10 fF added on `ON_T02` or on `ON_B0`, the first and the last output that the bench compares, must make that output the latest and raise the skew by more than 15 ps.

The hand figure is one output inverter driven by a 10 ps edge at tt. It switches the 5 fF load and about 1 fF per um of its own 2.4 um of drain, 7.4 fF. With on currents of 315 uA for the nmos and 336 uA for the pmos, C V / (2 I) gives 14.1 ps falling and 13.2 ps rising, against 22.8 and 21.1 ps simulated. The test holds them within a factor of 2.
