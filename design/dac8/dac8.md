# rdp_dac8 schematic

`rdp_dac8` in `design/dac8/rdp_dac8.spice` is the whole DAC. It joins the decoder ("rdp_dac8 decoder"), 19 segment drivers and their bias ("rdp_dac8 segment drivers") and the analog core ("rdp_dac8 analog core"). It holds kit devices only.

| pin | direction | function |
|---|---|---|
| `D7` to `D0` | in | code on `VDDD`, `D7` the most significant bit |
| `IREF` | in | reference current into the bias mirror, 34.2 uA nominal |
| `OUTP`, `OUTN` | out | differential output, `V(OUTP) - V(OUTN)` rises with the code |
| `VDD` | supply | 2.5 V, core, drivers and loads |
| `VDDD` | supply | 1.2 V, decoder |
| `VSS` | ground | |

The core's `IDRV` output feeds `rdp_dac8_driver_bias`, and each segment's `OFF` line from the decoder drives the driver of that segment, which makes the complementary pair for its switch bases. The supply carries the full-scale current, `IREF`, `IDRV` and the drivers' 333 uA, 1.40 mA at tt against the 2 mA row.

## Static and soa benches

The static and soa benches hold the whole DAC and its analog core in one deck. The deck is read twice. `.param whole=1` puts `rdp_dac8` into the circuit, with each data pin on a source that the control script sets, and the script solves operating points at fixed codes. It then sets `whole` to 0 with `alterparam` and reads the deck again with `reset`, which puts `rdp_dac8_core` in its place with its bases driven from the bench, and the script sweeps the core's 256 codes in one `dc` analysis ("rdp_dac8 analog core", section Benches). Both circuits in one reading would put the whole DAC's devices into every point of the sweep, which took 84 s in a trial run against 26 s at tt.

`benches/dac/static.sp` reads `idd_ma` as the largest supply current of the whole DAC at codes 0, 127, 128 and 255. The drivers' tails are steered and never off, and the core's own supply current moves by less than 0.01 uA over its 256 codes, so four codes stand for all of them. The DNL, INL, `inl_ok` and offset come from the core's sweep, which also holds the supply spread guard. `benches/dac/soa.sp` solves the whole DAC at the same four codes with `IREF` running and at zero. At code 0 and 255 one output carries no current, so every off switch has its collector at `VDD` at one of them, and every driver is in both states. Its thin-oxide loop covers the core's units, mirror and gate line, the driver bias diode `VBD` and every driver's tail against `VSS` and against `VBD`. The core's sweep then runs with `IREF` running and at zero as before. Each part prints its own pair of figures, so the bench prints four values of `vce_max_v` and of `vds_lv_max_v`, and every one is judged.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| supply current, whole DAC | 1.4007 mA | 1.3684 mA | 1.4180 mA | at most 2 mA |
| DNL, core's sweep | -0.00004 to +0.00008 LSB | -0.0002 to +0.0002 LSB | -0.0003 to +0.00004 LSB | -0.5 to +0.5 LSB |
| INL, core's sweep | -0.0001 to +0.0001 LSB | -0.0003 to +0.0003 LSB | -0.0003 to +0.0003 LSB | -1 to +1 LSB |
| largest Vce, whole DAC, `IREF` running | 1.138 V | 1.158 V | 1.114 V | at most 1.5 V |
| largest Vce, whole DAC, `IREF` at zero | 0.493 V | 0.499 V | 0.488 V | at most 1.5 V |
| largest Vce, core, `IREF` running | 1.142 V | 1.148 V | 1.138 V | at most 1.5 V |
| largest Vce, core, `IREF` at zero | 0.805 V | 0.810 V | 0.800 V | at most 1.5 V |
| largest thin-oxide voltage, whole DAC, `IREF` running | 0.516 V | 0.556 V | 0.554 V | at most 1.32 V |
| largest thin-oxide voltage, whole DAC, `IREF` at zero | 0.715 V | 0.587 V | 0.840 V | at most 1.32 V |
| largest thin-oxide voltage, core, `IREF` running | 0.518 V | 0.556 V | 0.480 V | at most 1.32 V |
| largest thin-oxide voltage, core, `IREF` at zero | 0.17 mV | 0.19 mV | 0.18 mV | at most 1.32 V |

The figures come from `signoff run signoff/dac.toml` on the working tree of commit 998845e, the soa figures as the largest of the four supply and temperature points, and the same run on the working tree of commit 1516dd3, with the drivers' new front end, gave the same figures to the digits shown. With `IREF` at zero the core sends no current into `IDRV`, the drivers' tails are off, and each tail floats up to the decoder's high level less a threshold, which is the whole DAC's largest thin-oxide voltage at that point. It is largest at fast, where `VDDD` is 1.32 V. The core's bases stay at the bench's levels with `IREF` at zero, which is why its Vce is higher there than the whole DAC's, whose bases rise to `VDD`.

`tests/test_dac_static.py` holds these figures to hand calculations at tt. The whole DAC draws 39 quarters of `IREF` more than the core, one quarter in the driver bias diode and two in each of the 19 tails, 333.5 uA by hand against 331.7 uA simulated, within 3 %. The whole DAC's largest Vce equals the largest driver offset plus on-switch Vbe from an operating point at code 0 within 2 mV. A driver whose two bases are lowered by a series source, once at the first segment that the loop visits and once at the last, and a driver whose tail is pulled up by a planted 30 uA, with the loop's list in either order, must each be found.

## Agreement with the core

The DNL and INL of all 256 codes come from the core driven from the bench, which holds only while the whole DAC agrees with it. `benches/dac/agree.sp` solves the whole DAC at codes 0, 1, 2, 3, 4, 7, 8, 255 and either side of each of the 15 carries of the four most significant bits, 38 codes, then the core's sweep, and prints the largest and smallest difference between a step of the whole DAC and the same step of the core, each in its own LSB. The project row `agree` holds them within 0.02 LSB. The bench runs at the corners and crossings and not over the mismatch samples, because the kit draws mismatch once for each device instance, and the whole DAC's core and the separate core get different draws.

The binary codes are in the set because at every carry and at the end codes all four binary segments switch together. `tests/test_dac_agree.py` swaps the drive lines of `B1` and `B0` in a copy of `rdp_dac8.spice`. The whole DAC then steps by 2, -1 and 2 LSB where the core steps by 1, and the bench prints -2.00 and +1.00 LSB.

| corner or crossing | step error |
|---|---|
| tt | -0.00061 to +0.00030 LSB |
| slow | -0.00076 to +0.00083 LSB |
| fast | -0.00008 to +0.00011 LSB |
| `slow_cold` | -0.00089 to +0.00033 LSB |
| `fast_hot_low` | -0.00056 to +0.00057 LSB |
| `slow_mos_fast_passive` | -0.00020 to +0.00022 LSB |
| `fast_mos_slow_passive` | -0.00046 to +0.00079 LSB |
| `skew_sf` | -0.00066 to +0.00101 LSB |
| `skew_fs` | -0.00038 to +0.00054 LSB |
| `fast_mos_cold_high` | -0.00051 to +0.00059 LSB |

The corners come from the `signoff run` above and the crossings from `signoff sim benches/dac/crossings.toml agree static --corner ... --schematic --samples 0` on the same tree.

## Mismatch of the drivers and switches

The static rows are judged on the core's sweep with every base at `VDD` less 0.3 V, or less 0.6 V when steered, so the drivers' own mismatch is not in their samples, nor what the switches' base currents do to the drivers' levels. `benches/dac/levels.sp` takes each segment's four base levels from operating points of the whole `rdp_dac8` at codes 0 and 255 (run A). The spread between segments of one sample is what can move a step, and it is some 2 mV at tt. At slow a side's drive spreads twice as much (row 2), because the tail current of a driver changes with the segment's state (row 5). The margin of the off switch, the high base less the low one at one code, spreads far less (row 3), and the off switch's leakage follows that margin alone.

`benches/dac/levels_sweep.sp` repeats the core's sweep with each segment's offset and drive moved by a group sign times a shift (runs B to D). T13 alone gives the sensitivity of one 16 LSB step (rows 6 and 7), and the leakage of row 8 follows from the two sides of row 7. The worst pattern for DNL and INL moves the eight thermometer segments up to T13 in the switching order one way, and the seven after it and the binary segments the other, by at least 4 sigma of the high level and of the margin (run C). For the offset every segment's margin at code 0 moves against its margin at code 255, by 4 sigma of their difference in all (run D). The hand figures of row 12 take rows 6 to 8, 16 LSB a thermometer segment and 15/16 of one for the four binary segments, and agree with the sweeps within 3 %.

`benches/dac/levels_static.sp` measures the whole effect in each mismatch sample (run E). It takes the 76 levels from the whole DAC, then sweeps the core first with the bench's levels and then with the drivers', on one netlist and so one mismatch draw. The first sweep gives the `static` bench's midscale step of the same sample to the last printed digit and its offset within 1e-7 % (run F, samples 1 to 3). The change between the two sweeps holds the drivers' mismatch, its interaction with the switches' own, and the binary drivers' higher high levels, which their smaller base currents give even without mismatch (row 16). The levels come from the whole DAC's own draw, so the base currents in them are those of other switches than the swept ones, a small part of row 1.

| row | figure | tt | slow | run |
|---|---|---|---|---|
| 1 | sigma of a segment's high base level, segment to segment | 2.01 mV | 2.13 mV | A |
| 2 | sigma of a side's drive | 2.19 mV | 4.65 mV | A |
| 3 | sigma of the off switch's margin | 2.13 mV | 2.64 mV | A |
| 4 | rms difference of a segment's margin between codes 0 and 255 | 1.96 mV | 3.28 mV | A |
| 5 | rms change of a driver's common resistor current between codes 0 and 255 | 0.12 % | 0.89 % | A |
| 6 | T13 step, high bases 10 mV up with the drive held | +2.05e-4 LSB | +1.70e-4 LSB | B |
| 7 | T13 step, margins 10 mV down and 10 mV up | -1.87e-4 and +1.28e-4 LSB | -2.46e-3 and +1.86e-3 LSB | B |
| 8 | off switch leakage from row 7 | 1.25e-5 of a segment | 2.28e-4 of a segment, 0.0036 LSB | B |
| 9 | pattern, change of the largest DNL | 0.00058 LSB | 0.0048 LSB (0.0084 LSB) | C |
| 10 | pattern, change of the largest INL | 0.0025 LSB | 0.020 LSB (0.035 LSB) | C |
| 11 | pattern, change of the offset | 0.00039 % | 0.0094 % | D |
| 12 | hand, midscale DNL, INL at code 128 and offset under the patterns | 0.00063 LSB, 0.0026 LSB, 0.00039 % | 0.0049 LSB, 0.020 LSB, 0.0094 % | rows 6 to 8 |
| 13 | 20 samples, largest change of any step | 0.00017 LSB | 0.0026 LSB | E |
| 14 | 20 samples, largest change of any code's INL | 0.00021 LSB | 0.0025 LSB | E |
| 15 | 20 samples, change of the offset, sigma and extremes | 0.000033 %, -0.000066 to +0.000052 % | 0.00068 %, -0.0011 to +0.0019 % | E |
| 16 | no mismatch, largest change of any step and of any INL | 0.00005 LSB, 0.00004 LSB | 0.00076 LSB, 0.00072 LSB | E, nominal |

Runs C and D took their shifts from rows 1 to 4 rounded up, 9 mV for the high level and the margin at tt and 9 and 11 mV at slow, and 4 and 7 mV in run D, where a segment's two margins move apart by twice that. The figures in brackets in rows 9 and 10 take 4 sigma of a side's drive, 19 mV, in place of the margin. A side's drive spans the tail currents of the two codes, which the margin at one code does not see, so it overstates what moves the leakage. The leakage of row 8 is close to the 3e-4 of a segment expected at slow. No operating point or sweep failed in the 40 samples of run A or of run E.

The drivers' and the switches' own mismatch adds at most 0.005 LSB to the DNL, 0.02 LSB to the INL and 0.01 % to the offset at slow, and 0.0007 LSB, 0.003 LSB and 0.0004 % at tt, on 4 sigma in every segment with the worst signs. That is a hundredth of the DNL limit, a fiftieth of the INL limit and a sixth of the 0.06 % offset sigma. The largest change in the 20 samples is half the bound for the DNL at slow and at most a quarter of it elsewhere. Taking the per-side drive in place of the margin, the bound at slow is 0.0084 LSB and 0.035 LSB. The offset row judges a sigma at tt, and the 0.000033 % of row 15 leaves the 0.035 % of the same 20 samples unchanged in its third digit.

The runs below were made outside CI on the netlists of commit 998845e, each with its own `--out` folder, and were not repeated after the drivers' front end changed. The pair's gates still swing from 0 to `VDDD` and its static levels are unchanged ("rdp_dac8 segment drivers", section Figures).

- A: `signoff sim benches/dac/levels.toml levels --corner tt --schematic --samples 20 -j 3`, and with `--corner slow`.
- B: `signoff sim benches/dac/levels.toml levels_sweep --corner tt --schematic --samples 0 -j 3 --at middle=1 --at offset_shift=-0.01,0.01`, the same with `drive_shift` in place of `offset_shift`, both with `--corner slow`, and each corner without `--at` for the reference.
- C: `signoff sim benches/dac/levels.toml levels_sweep --corner tt --schematic --samples 0 -j 1 --at early=1 --at middle=1 --at late=-1 --at binary=-1 --at offset_shift=0.009 --at drive_shift=-0.009`, and with both shifts of the other sign. At slow `offset_shift=0.009` with `drive_shift=-0.011` or `-0.019`, each also with both signs turned.
- D: `signoff sim benches/dac/levels.toml levels_sweep --corner tt --schematic --samples 0 -j 1 --at early=1 --at middle=1 --at late=1 --at binary=1 --at sides=-1 --at drive_shift=0.004`, and with `-0.004`. At slow `0.007` and `-0.007`.
- E: `signoff sim benches/dac/levels.toml levels_static --corner tt --schematic --samples 20 -j 3`, with `--corner slow`, and each with `--samples 0 -j 1` for row 16.
- F: `signoff sim signoff/dac.toml static --corner tt --schematic --samples 3 -j 3`.

Run E took 317 s at tt and 394 s at slow for 20 samples on 3 cores, and each run of the sweep deck 20 to 25 s.

## Settling

`benches/dac/settle.sp` steps the code from 0 to 255, then to 127, to 128 and back to 127, with 100 ps data edges and 50 ns between edges. Each decoder line carries 13 fF to ground in the bench, the route of a 120 um line over the grounded shield that the layout will add. The LSB comes from the two end codes. At each carry step the final value is the output 49 ns after the edge, the settling time runs from the 50 % point of the data edge to the last exit from a band of 0.5 LSB around it, and the glitch is the integral of the absolute error over the 25 ns after that point. The largest collector-emitter voltage of any switch is taken over both steps.

The bench also follows the bases of the five segments that switch at the carry, `T13` and the binary segments. Each segment's bases cross where its pair carries half of its current, and `skew_ps` is the spread of the five crossings at each step, held to 15 ps by the project row `skew`. `base_switching_mv` is the largest movement of a switching segment's base outside the span between its two levels, and `base_held_mv` the largest movement of a held segment's base, each within 5 ns of either step.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| settling, 127 to 128 and back | 0.62 to 0.63 ns | 0.86 ns | 0.47 ns | at most 25 ns |
| glitch | 0.61 to 0.64 pV s | 0.79 to 0.83 pV s | 0.45 to 0.51 pV s | stretch, at most 3 pV s |
| skew of the base crossings | 1.8 to 7.0 ps | 1.4 to 4.8 ps | 3.8 to 7.9 ps | at most 15 ps |
| largest collector-emitter voltage | 1.166 V | 1.049 V | 1.202 V | at most 1.5 V |
| base excursion, switching segment | 28.9 mV | 30.8 mV | 35.8 mV | |
| base excursion, held segment | 1.3 mV | 3.4 mV | 1.0 mV | |

These figures come from `signoff sim benches/dac/crossings.toml settle --schematic --samples 0` on the working tree of commit 1516dd3 (section Crossings gives the seven crossings of the same run).

### Integration

Away from the carries the solver takes steps of up to 100 ps. Two pulse sources on their own resistors put a breakpoint every 10 ps for 2 ns after each carry edge, because the base crossings and the glitch read on the solver's own points moved by up to 7 ps and 23 % at `slow_cold`. The error is resampled onto the 1 ps step of the `tran` line with `linearize` before it is integrated, since the integral of its absolute value on coarse points overstates each zero crossing (`meas integ` on steps up to 100 ps gave 2.44 pV s at tt where the piecewise-linear integral of the same waveform is 1.95 pV s). `tests/test_dac_settle.py` runs the bench at slow once as it is and once with every step at most 10 ps. The glitch must agree within 5 %, the skew within 1 ps and the settling within 2 %. A run takes 45 to 50 s, against 22 s with the solver's own steps.

### Matched segment edges

Before this design the decoder sent each segment an ON line from an inverter and an OFF line through a transmission gate. At slow OFF rose in 170 to 274 ps against 73 to 97 ps for ON, so the bases of `T13` crossed some 80 ps before those of the binary segments, and the decoder's edges reached the 18 kohm bases through the pair's gate-drain capacitance. Held lines whose line gates saw their inputs change passed a pulse of up to 15 % of `VDDD` to their drivers. Now the decoder sends one line a segment, and each driver makes its complementary pair from two matched inverters with a neutralising device from each pair gate to the opposite base ("rdp_dac8 segment drivers"). The line gates were then re-trimmed against the binary bits on the whole DAC (section Carries).

The table compares the netlists of commit dc5828a with this design, both in this settle bench. The earlier design is run with its route capacitors at zero, as it was measured before. With 13 fF on each of its ON and OFF lines the skew at slow grows to 183 to 228 ps and the glitch to 5.85 pV s.

| figure | earlier design, tt | this design, tt | earlier design, slow | this design, slow | earlier design, fast | this design, fast |
|---|---|---|---|---|---|---|
| skew of the base crossings | 32.7 to 40.2 ps | 1.8 to 7.0 ps | 79.0 to 82.2 ps | 1.4 to 4.8 ps | 10.1 to 18.0 ps | 3.8 to 7.9 ps |
| glitch | 1.30 to 2.08 pV s | 0.61 to 0.64 pV s | 2.05 to 3.39 pV s | 0.79 to 0.83 pV s | 1.50 to 1.59 pV s | 0.45 to 0.51 pV s |
| base excursion, switching segment | 189 mV | 28.9 mV | 158 mV | 30.8 mV | 237 mV | 35.8 mV |
| base excursion, held segment | 73.5 mV | 1.3 mV | 122 mV | 3.4 mV | 70.4 mV | 1.0 mV |
| settling | 0.62 to 0.70 ns | 0.62 to 0.63 ns | 1.08 to 1.38 ns | 0.86 ns | 0.53 to 0.56 ns | 0.47 ns |

The earlier design's figures come from `signoff sim signoff/dac.toml settle --schematic --samples 0` in a worktree of commit dc5828a with the `settle.sp` of commit 1516dd3, its route parameter set to zero. The figure with 13 fF on both lines comes from the same bench with a capacitor added on each ON line, at slow only.

### Carries

The settle bench sees only the midscale carry. `benches/dac/carry.sp` climbs through every step 16k - 1 to 16k and back down on the whole DAC, as the decoder bench does, with 10 ps steps, and prints as `skew_ps` the largest spread over the fifteen carries of the base crossings of line k's segment and the four binary segments, one value for the steps up and one for the steps down. It runs outside CI for its 190 s a run, through `benches/dac/crossings.toml`, whose project row `carry_skew` holds it to the same 15 ps. `tests/test_dac_carry.py` runs it at tt with the first and the last line slowed by 40 and 20 fF in turn, and the widest carry must be the slowed line's and equal the printed figure.

With the line gates as they were trimmed against the old output stage, the four-input gates reached their segments' bases 20 to 32 ps after the binary segments at the steps down at `slow_cold`, where their stacked pmos pull the line gate's output up. Their widths were scaled until every carry met 15 ps at tt, slow, fast and `slow_cold`.

| corner or crossing | largest spread over the carries, steps up and down |
|---|---|
| tt | 8.2 to 8.8 ps |
| slow | 5.6 to 9.3 ps |
| fast | 9.0 to 10.7 ps |
| `slow_cold` | 9.9 to 10.7 ps |
| `fast_hot_low` | 12.8 to 13.2 ps |
| `slow_mos_fast_passive` | 4.2 to 8.9 ps |
| `fast_mos_slow_passive` | 10.9 to 12.1 ps |
| `skew_sf` | 11.8 to 13.1 ps |
| `skew_fs` | 5.4 to 7.7 ps |
| `fast_mos_cold_high` | 10.1 to 11.6 ps |

These come from `signoff sim benches/dac/crossings.toml carry --schematic --samples 0 -j 3` on the working tree of commit 1516dd3, 190 to 200 s a run.

### Checks

The DAC's own output pole is short. Nineteen switches a side at 2.48 fF of zero-bias collector capacitance each on 101.3 ohm give 4.8 ps, so the settling is set by the decoder and the drivers. `tests/test_dac_settle.py` adds 30 pF and then 50 pF on each output at tt. The settling then follows R C ln 2 for a one-LSB step into a half-LSB band, and its change between the two loads must agree with the hand figure of 1.405 ns within 10 %. The bench gave 1.379 and 1.408 ns. A planted error just inside and just outside the band checks the settling, and the same plant adds its own area to the glitch, 0.48 or 0.52 LSB for 5.5 ns, which must agree within 2 %. The largest-value loops are checked with the planted segment first and last in each loop's order: a driver's bases lowered by 0.2 V for the Vce, a line slowed by 20 fF for the skew, and a 0.5 fF coupling from a 1 V step onto one base of a switching and of a held segment for the two excursions. Each printed figure must equal the extreme of the values that the loop compared, printed beside it.

## Crossings

`benches/dac/crossings.toml` adds seven crossing corners to `signoff/dac.toml`, each a mix of the three corners' process, supply and temperature, with `slow_cold` at `VDDD` 1.08 V, and the carry bench with its row. The static, agreement, settle and carry benches were run once at each on the working tree of commit 1516dd3, with `signoff sim benches/dac/crossings.toml BENCH --schematic --samples 0`. Every binding row is met, and the stretch row of the glitch too. With no mismatch the core's DNL and INL stay below 0.001 LSB at every crossing.

| crossing | supply current | settling | largest Vce, steps | glitch | skew, midscale | skew, every carry |
|---|---|---|---|---|---|---|
| `slow_cold` | 1.328 mA | 0.85 to 0.86 ns | 1.256 V | 0.83 to 0.97 pV s | 4.2 to 6.7 ps | 9.9 to 10.7 ps |
| `fast_hot_low` | 1.440 mA | 0.47 to 0.60 ns | 0.995 V | 0.47 to 0.52 pV s | 0.7 to 6.6 ps | 12.8 to 13.2 ps |
| `slow_mos_fast_passive` | 1.369 mA | 0.69 ns | 1.126 V | 0.61 to 0.63 pV s | 2.4 to 2.6 ps | 4.2 to 8.9 ps |
| `fast_mos_slow_passive` | 1.429 mA | 0.56 to 0.57 ns | 1.208 V | 0.61 to 0.66 pV s | 3.5 to 8.7 ps | 10.9 to 12.1 ps |
| `skew_sf` | 1.391 mA | 0.70 to 0.72 ns | 1.016 V | 0.59 to 0.65 pV s | 1.7 to 4.7 ps | 11.8 to 13.1 ps |
| `skew_fs` | 1.426 mA | 0.71 to 0.72 ns | 1.038 V | 0.64 to 0.69 pV s | 3.2 to 5.0 ps | 5.4 to 7.7 ps |
| `fast_mos_cold_high` | 1.418 mA | 0.55 ns | 1.315 V | 0.65 to 0.74 pV s | 4.7 to 9.0 ps | 10.1 to 11.6 ps |

The drivers' offset is largest at `fast_mos_cold_high`, where the tail current follows the fast MOS and the resistors the high `rppd` corner, and the cold Vbe adds to both. The soa bench was run there at -40 C and 2.625 V, on the working tree of commit 1516dd3, with `signoff sim benches/dac/crossings.toml soa --corner fast_mos_cold_high --schematic --samples 0 --at temp=-40 --at vdd=2.625`. The whole DAC's largest Vce is 1.189 V with `IREF` running, against 1.158 V at the locked corners, and its largest thin-oxide voltage 0.529 V, and 0.840 V with `IREF` at zero, all within their rows, so the crossing is not added as a corner. The supply current there is 1.418 mA.

## Transient through all codes

`benches/dac/dac8_static.sp` and `benches/dac/dac8_soa.sp` are a study outside CI, run through `benches/dac/dac8.toml`. They drive the data pins of `rdp_dac8` from one code source, `benches/dac/code_steps.sp`, which climbs from 0 to 255 in a transient, one code every 5 ns with 0.2 ns edges. `linearize` keeps one sample a code at the end of its hold. A `dc` sweep of the whole DAC's codes needs gmin stepping at nearly every code, because the decoder turns a bit that moves over eight steps of the sweep into a full step of the switch bases, and one such sweep took 7 to 10 minutes.

The integration is backward Euler with `trtol=100`. The trapezoidal rule rang by up to 0.58 LSB at the ends of the holds, and looser truncation checks stopped on a time step too small at slow, some 0.11 ns after an edge while the drivers switch. With 10 ns holds the DNL residue is 0.0010 LSB at tt and 0.0012 LSB at slow, against 0.005 and 0.034 LSB with the bench's 5 ns. On the netlists of commit 556f0a6 the study met the static and soa rows at the three corners, with the whole DAC's supply current 1.401, 1.369 and 1.418 mA, and its largest DNL at the seven crossings was 0.005 to 0.023 LSB. On the working tree of commit 1516dd3, with `signoff sim benches/dac/dac8.toml dac8_static dac8_soa --schematic --samples 0 -j 4`, it meets them at tt and fast, with DNL of -0.0058 to +0.0050 LSB and -0.0047 to +0.0042 LSB, but both benches stop at slow on a time step too small at 20.3 ns, 0.3 ns after a code step, in the switch of `B2`. The study stays outside CI and has not been mended for it, and its crossings were not repeated.

It cannot carry 40 samples in CI. Over 400 mismatch samples at tt, as committed in 556f0a6, 25 stopped on a time step too small within 0.1 ns of an edge of the four most significant bits, and all 25 ran through with `trtol=50` at 134 to 666 s a run. Each run took 93 to 137 s, and `.ci/run` on a clean clone of commit fd9d191 with these benches in `signoff/dac.toml` took 3712 s and failed on two stopped samples. `tests/test_dac8_static.py` holds the study to operating points of the same sample at codes 127 and 128 within 0.01 LSB and to the load and full-scale current within 0.2 %.

## Monte Carlo against the sizing record

`make mc400` runs the static bench over 400 samples at tt, prints how many stopped and the share that passes `inl_ok` with its 95 % confidence interval (Clopper and Pearson's), and compares three figures with the sizing record's prediction and with the 40 samples of the last `signoff run signoff/dac.toml`, each within 20 % (`tools/dac_mc.py`). A sample that ngspice voided counts as a failed sample in the yield, is named, and fails the comparison. `make dac-mc` makes the 40-sample comparison alone and runs in CI.

| figure | sizing | 40 samples | 400 samples |
|---|---|---|---|
| sigma of the step from code 127 to 128 | 0.0581 LSB | 0.0516 LSB | 0.0582 LSB |
| mean of the largest INL | 0.148 LSB | 0.153 LSB | 0.147 LSB |
| offset sigma | 0.0389 % | 0.0389 % | 0.0390 % |
| samples stopped | | 0 | 0 |
| `inl_ok` yield | | 1, 0.912 to 1 | 1, 0.991 to 1 |

The 40 samples come from `signoff run signoff/dac.toml` on the working tree of commit 1516dd3, 0.888, 1.037 and 1.000 of the sizing record. The 400 come from `make mc400` on the static bench of commit 998845e, before the drivers' front end changed, on 6 cores in 43 minutes, and were not repeated. The kit draws the core's mismatch after the whole DAC's own devices, so the two runs' samples are not the same ones, and the core they sweep is the same. The 400-sample run is 1.002, 0.999 and 1.003 of the sizing record. Over 400 samples DNL spans -0.225 to +0.213 LSB and INL -0.321 to +0.293 LSB, and no sample stopped.

Before the static bench held the whole DAC, the core's bench alone gave 0.0563 LSB, 0.149 LSB and 0.0423 % over 400 samples (`make mc400` as committed in 2d8d43d), and the transient through all codes 0.0518 LSB, 0.143 LSB and 0.0406 % over the 375 of 400 samples that ran through, as committed in 556f0a6. The kit draws different mismatch in each of these decks, so their samples are not the same.

The sizing record's largest INL comes from a plain Monte Carlo of the segment sums in `tools/size_dac.tcl` (`largest_inl_mean_lsb`, 2000 draws with seed 1).
