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

The core's `IDRV` output feeds `rdp_dac8_driver_bias`, and each segment's ON and OFF pair from the decoder drives the driver of that segment. The supply carries the full-scale current, `IREF`, `IDRV` and the drivers' 333 uA, 1.40 mA at tt against the 2 mA row.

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

The figures come from `signoff run signoff/dac.toml` on the working tree of commit 998845e, the soa figures as the largest of the four supply and temperature points. With `IREF` at zero the core sends no current into `IDRV`, the drivers' tails are off, and each tail floats up to the decoder's high level less a threshold, which is the whole DAC's largest thin-oxide voltage at that point. It is largest at fast, where `VDDD` is 1.32 V. The core's bases stay at the bench's levels with `IREF` at zero, which is why its Vce is higher there than the whole DAC's, whose bases rise to `VDD`.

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

## Settling

`benches/dac/settle.sp` steps the code from 0 to 255, then to 127, to 128 and back to 127, with 100 ps data edges and 50 ns between edges. The LSB comes from the two end codes. At each carry step the final value is the output 49 ns after the edge, the settling time runs from the 50 % point of the data edge to the last exit from a band of 0.5 LSB around it, and the glitch is the integral of the absolute error over the 25 ns after that point. The largest collector-emitter voltage of any switch is taken over both steps.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| settling, 127 to 128 and back | 0.69 to 0.98 ns | 1.08 to 1.41 ns | 0.64 to 0.79 ns | at most 25 ns |
| glitch | 1.33 to 2.44 pV s | 2.00 to 3.42 pV s | 1.66 to 2.11 pV s | stretch, at most 3 pV s |
| largest collector-emitter voltage | 1.110 V | 1.001 V | 1.144 V | at most 1.5 V |

The figures come from `signoff run signoff/dac.toml`. The glitch misses its stretch row at slow, at one of the two steps. Its cause has not been studied yet.

The bench uses the trapezoidal rule with steps of at most 100 ps. The slow run of that sign-off, repeated with steps of at most 20 ps, and with second-order Gear at both step limits, gives the figures below.

| integration | settling | glitch | largest Vce |
|---|---|---|---|
| trapezoidal rule, 100 ps, the bench | 1.412 and 1.078 ns | 3.42 and 2.00 pV s | 1.001 V |
| trapezoidal rule, 20 ps | 1.382 and 1.076 ns | 3.37 and 2.03 pV s | 1.012 V |
| Gear, 100 ps | 1.414 and 1.120 ns | 3.07 and 2.04 pV s | 0.993 V |
| Gear, 20 ps | 1.382 and 1.076 ns | 3.28 and 2.01 pV s | 1.010 V |

The bench's settling is within 0.03 ns and its glitch within 4 % of the 20 ps runs, and the glitch at slow stays above 3 pV s with every setting.

The DAC's own output pole is short. Nineteen switches a side at 2.48 fF of zero-bias collector capacitance each on 101.3 ohm give 4.8 ps, so the settling is set by the decoder and the drivers. `tests/test_dac_settle.py` adds 30 pF and then 50 pF on each output at tt. The settling then follows R C ln 2 for a one-LSB step into a half-LSB band, and its change between the two loads must agree with the hand figure of 1.405 ns within 10 %. The bench gave 1.424 and 1.417 ns. The same file checks the settling against a planted error just inside and just outside the band, and the Vce loop against a segment lowered by 0.2 V at the first and at the last segment it visits.

## Crossings

`benches/dac/crossings.toml` adds the seven crossing corners of the plan to `signoff/dac.toml`, with `slow_cold` at `VDDD` 1.08 V. The static and agreement benches were run once at each on the working tree of commit 998845e, and the settle bench and the whole DAC's transient through all codes on the working tree of commit 556f0a6, each with `signoff sim benches/dac/crossings.toml BENCH --corner NAME --schematic --samples 0`. Every binding row is met. With no mismatch the core's DNL and INL stay below 0.001 LSB at every crossing.

| crossing | supply current | DNL, largest, transient | settling | largest Vce, steps | glitch |
|---|---|---|---|---|---|
| `slow_cold` | 1.328 mA | 0.019 LSB | 1.23 ns | 1.189 V | 3.69 pV s |
| `fast_hot_low` | 1.440 mA | 0.008 LSB | 0.83 ns | 0.949 V | 1.84 pV s |
| `slow_mos_fast_passive` | 1.369 mA | 0.006 LSB | 1.00 ns | 1.084 V | 2.16 pV s |
| `fast_mos_slow_passive` | 1.429 mA | 0.005 LSB | 0.64 ns | 1.148 V | 1.95 pV s |
| `skew_sf` | 1.391 mA | 0.023 LSB | 1.12 ns | 0.968 V | 2.65 pV s |
| `skew_fs` | 1.426 mA | 0.019 LSB | 1.13 ns | 0.994 V | 2.75 pV s |

The glitch misses its stretch row at `slow_cold` as at slow. At slow nearly all of the transient's DNL is what is left of the settling at the end of each hold (section Transient through all codes).

The drivers' offset is largest at `fast_mos_cold_high`, where the tail current follows the fast MOS and the resistors the high `rppd` corner, and the cold Vbe adds to both. The soa bench was run there once, at -40 C and 2.625 V, with `signoff sim benches/dac/crossings.toml soa --corner fast_mos_cold_high --schematic --samples 0 --at temp=-40 --at vdd=2.625`. The whole DAC's largest Vce is 1.189 V with `IREF` running, against 1.158 V at the locked corners, and its largest thin-oxide voltage 0.529 V, and 0.840 V with `IREF` at zero, all within their rows, so the crossing is not added as a corner. The supply current there is 1.418 mA.

## Transient through all codes

`benches/dac/dac8_static.sp` and `benches/dac/dac8_soa.sp` are a study outside CI, run through `benches/dac/dac8.toml`. They drive the data pins of `rdp_dac8` from one code source, `benches/dac/code_steps.sp`, which climbs from 0 to 255 in a transient, one code every 5 ns with 0.2 ns edges. `linearize` keeps one sample a code at the end of its hold. A `dc` sweep of the whole DAC's codes needs gmin stepping at nearly every code, because the decoder turns a bit that moves over eight steps of the sweep into a full step of the switch bases, and one such sweep took 7 to 10 minutes.

The integration is backward Euler with `trtol=100`. The trapezoidal rule rang by up to 0.58 LSB at the ends of the holds, and looser truncation checks stopped on a time step too small at slow, some 0.11 ns after an edge while the drivers switch. With 10 ns holds the DNL residue is 0.0010 LSB at tt and 0.0012 LSB at slow, against 0.005 and 0.034 LSB with the bench's 5 ns. The study meets the static and soa rows at the three corners, with the whole DAC's supply current 1.401, 1.369 and 1.418 mA.

It cannot carry 40 samples in CI. Over 400 mismatch samples at tt, as committed in 556f0a6, 25 stopped on a time step too small within 0.1 ns of an edge of the four most significant bits, and all 25 ran through with `trtol=50` at 134 to 666 s a run. Each run took 93 to 137 s, and `.ci/run` on a clean clone of commit fd9d191 with these benches in `signoff/dac.toml` took 3712 s and failed on two stopped samples. `tests/test_dac8_static.py` holds the study to operating points of the same sample at codes 127 and 128 within 0.01 LSB and to the load and full-scale current within 0.2 %.

## Monte Carlo against the sizing record

`make mc400` runs the core's static bench over 400 samples at tt and compares three figures with the sizing record's prediction and with the 40 samples of the last `signoff run signoff/dac.toml`, each within 20 % (`tools/dac_mc.py`). `make dac-mc` makes the 40-sample comparison alone and runs in CI.

| figure | sizing | 40 samples | 400 samples |
|---|---|---|---|
| sigma of the step from code 127 to 128 | 0.0581 LSB | 0.0534 LSB | 0.0563 LSB |
| mean of the largest INL | 0.148 LSB | 0.143 LSB | 0.149 LSB |
| offset sigma | 0.0389 % | 0.0358 % | 0.0423 % |

The 400-sample run is the last against the other two: 0.97, 1.01 and 1.09 of the sizing record, and 1.06, 1.04 and 1.18 of the 40 samples. Over 400 samples DNL spans -0.199 to +0.238 LSB and INL -0.293 to +0.312 LSB, and every sample passes `inl_ok`. The whole DAC's static bench ran the same 400 samples, as committed in 556f0a6. Of the 375 that ran through, the sigma of the step from code 127 to 128 is 0.0518 LSB, the mean of the largest INL 0.143 LSB and the offset sigma 0.0406 %, 0.89, 0.97 and 1.04 of the sizing record. Their DNL spans -0.218 to +0.209 LSB and their INL -0.288 to +0.283 LSB, and every one passes `inl_ok`. `tools/dac_mc.py` now refuses a run that ngspice voided, since such a run still prints figures from the part it solved, and it read the 25 stopped samples as INL of up to 24 LSB before.

The sizing record's largest INL comes from a plain Monte Carlo of the segment sums in `tools/size_dac.tcl` (`largest_inl_mean_lsb`, 2000 draws with seed 1).
