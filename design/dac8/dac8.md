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

`benches/dac/crossings.toml` adds the six crossing corners of the plan to `signoff/dac.toml`, with `slow_cold` at `VDDD` 1.08 V. The whole DAC's static bench, then the `static` bench of `signoff/dac.toml`, and its settle bench were run once at each with `signoff sim benches/dac/crossings.toml BENCH --corner NAME --schematic --samples 0` on the working tree of commit 556f0a6. Every binding row is met. With no mismatch the DNL and INL are small, and at slow nearly all of them is what is left of the settling at the end of each hold (section Static and soa benches of the whole DAC).

| crossing | DNL, largest | INL, largest | supply current | settling | largest Vce, steps | glitch |
|---|---|---|---|---|---|---|
| `slow_cold` | 0.019 LSB | 0.019 LSB | 1.329 mA | 1.23 ns | 1.189 V | 3.69 pV s |
| `fast_hot_low` | 0.008 LSB | 0.008 LSB | 1.440 mA | 0.83 ns | 0.949 V | 1.84 pV s |
| `slow_mos_fast_passive` | 0.006 LSB | 0.006 LSB | 1.369 mA | 1.00 ns | 1.084 V | 2.16 pV s |
| `fast_mos_slow_passive` | 0.005 LSB | 0.005 LSB | 1.429 mA | 0.64 ns | 1.148 V | 1.95 pV s |
| `skew_sf` | 0.023 LSB | 0.022 LSB | 1.391 mA | 1.12 ns | 0.968 V | 2.65 pV s |
| `skew_fs` | 0.019 LSB | 0.019 LSB | 1.426 mA | 1.13 ns | 0.994 V | 2.75 pV s |

The glitch misses its stretch row at `slow_cold` as at slow.

## Static and soa benches of the whole DAC

`benches/dac/dac8_static.sp` and `benches/dac/dac8_soa.sp` drive the data pins of `rdp_dac8` from one code source, `benches/dac/code_steps.sp`. The code climbs from 0 to 255 in a transient, one step every 5 ns with 0.2 ns edges, and each data bit follows the code through a behavioural source. The counter's bits are pulse sources, so every edge is a breakpoint and no time step spans one. `linearize` keeps one sample a code, at the end of its hold just before the next edge, and the benches compute their figures from those 256 samples. A constant source `Vbase` adds to the code, which sets a fixed code for an operating point or a `dc` analysis.

A `dc` sweep of the codes does not serve the whole DAC. The decoder turns a bit that moves over eight steps of the sweep into a full step of its outputs, the switch bases then jump by 0.3 V, and Newton's method needs gmin stepping at nearly every code. One such sweep took 7 to 10 minutes. A lowered `VDDD` between codes made the decoder's steps gradual but moved every driver, and needed 32 steps a code. The transient solves the switching in time instead.

The integration is backward Euler with `trtol=100` and steps of at most 1 ns. The settings below were each run on the schematic over all codes, or up to their failure.

| integration | outcome |
|---|---|
| trapezoidal rule, default truncation check | DNL -0.56 to +0.58 LSB at tt, from ringing at the ends of the holds |
| second-order Gear, `trtol=30`, steps up to a hold | time step too small at tt at the code 216 to 217 edge |
| second-order Gear, `trtol=20` | met at the three corners, 24 to 26 steps a code |
| backward Euler, no truncation check | time step too small at slow after the code 1 to 2 edge |
| backward Euler, `trtol=300` | time step too small at slow after the code 7 to 8 edge |
| backward Euler, `trtol=100` | met at the three corners, 22 to 32 steps a code |

The failures come some 0.11 ns after an edge, while the drivers switch, and a smaller step does not get past them. They remain with the self-heating of the `npn13G2` turned off and go away with a tighter truncation check.

The holds end close to the static solution but not on it, as the bias settles slowly after each step. With 10 ns holds (`signoff sim` of the static bench with `--at hold=10n`, no mismatch) the DNL spans -0.0010 to +0.0008 LSB at tt and -0.0012 to +0.0004 LSB at slow, against -0.0051 to +0.0042 LSB and -0.034 to +0.033 LSB with the bench's 5 ns. The 5 ns holds are kept for the run time, and the residue is a fifteenth of the DNL limit at slow. The second simulation of `tests/test_dac8_static.py` compares the midscale step of a mismatch sample with two separate operating points at codes 127 and 128.

The static bench voids its run when the sweep gives fewer than 256 samples or when the supply current spreads over the codes by more than a quarter of a unit current. The spread shows a wrong solution of the `npn13G2`, which moves a unit or more. Mismatch of the drivers and switches moved it by 0.23 to 0.43 uA in three samples at tt, a tenth of a unit, and what is left of the settling at the end of a hold by 0.20 uA at `slow_cold` with no mismatch.

`benches/dac/dac8_soa.sp` runs all codes with `IREF` running. With `IREF` at zero the core sends no current into `IDRV`, the drivers' tails are off and every base sits at `VDD` whatever the code, so that pass solves the two end codes in a `dc` analysis. The thin-oxide figure covers the units' drains, the mirror's nodes and the gate line of the current path, against `VSS` and against the units' gates.

### Outside CI

The two benches are in `benches/dac/dac8.toml`, outside CI, and the static and soa rows of `signoff/dac.toml` are still judged on `rdp_dac8_core` with bench-side drive ("rdp_dac8 analog core", section Benches). Two runs kept them out.

| run | outcome |
|---|---|
| 400 mismatch samples at tt, `signoff sim` of the bench as `static` of `signoff/dac.toml`, as committed in 556f0a6 | 25 samples stop on a time step too small, 4 and 5 among the first 40, each within 0.1 ns of an edge of the four most significant bits |
| `.ci/run` on a clean clone of commit fd9d191 with the bench in `signoff/dac.toml`, pinned to 2 cores | 3712 s with exit status 1, against the 60 minutes of CI, since samples 4 and 5 voided the `offset` row and `make dac-mc` read them |

The 25 stopped samples all ran through when their decks were run again with `trtol=50`, at 134 to 666 s a run with up to eight runs on the machine, so a tighter truncation check buys robustness with run time. Loosening it to save iterations stopped at slow, and a relative tolerance of 2e-3 with `trtol=50` took as many iterations as the bench. The static rows need a bench that is both robust over the samples and about twice as fast, for example the core's `dc` sweep with each segment's two base levels taken from operating points of the whole DAC.

| figure, whole DAC | tt | slow | fast | limit |
|---|---|---|---|---|
| DNL, nominal | -0.0051 to +0.0042 LSB | -0.034 to +0.033 LSB | -0.0031 to +0.0024 LSB | -0.5 to +0.5 LSB |
| INL, nominal | -0.0051 to +0.0041 LSB | -0.034 to +0.031 LSB | -0.0031 to +0.0026 LSB | -1 to +1 LSB |
| supply current | 1.401 mA | 1.369 mA | 1.418 mA | at most 2 mA |
| LSB | 0.795 mV | 0.890 mV | 0.714 mV | |
| largest collector-emitter voltage, `IREF` running | 1.138 V | 1.158 V | 1.114 V | at most 1.5 V |
| largest collector-emitter voltage, `IREF` at zero | 0.493 V | 0.499 V | 0.488 V | at most 1.5 V |
| largest thin-oxide voltage, `IREF` running | 0.516 V | 0.556 V | 0.478 V | at most 1.32 V |
| largest thin-oxide voltage, `IREF` at zero | 0.18 mV | 0.19 mV | 0.19 mV | at most 1.32 V |

The figures come from the clean-clone run above, whose `signoff run signoff/dac.toml` judged these rows on `rdp_dac8`. The static runs took 93 to 137 s each at the corners and up to 115 s for each of the 40 samples, and the soa runs 82 to 121 s, 5827 s of ngspice in all against 1174 s for the core's benches ("CI time", section The DAC core's benches). The 2 cores shared the machine with the 400-sample run on 6 others.

## Monte Carlo against the sizing record

`make mc400` runs the core's static bench over 400 samples at tt and compares three figures with the sizing record's prediction and with the 40 samples of the last `signoff run signoff/dac.toml`, each within 20 % (`tools/dac_mc.py`). `make dac-mc` makes the 40-sample comparison alone and runs in CI.

| figure | sizing | 40 samples | 400 samples |
|---|---|---|---|
| sigma of the step from code 127 to 128 | 0.0581 LSB | 0.0534 LSB | 0.0563 LSB |
| mean of the largest INL | 0.148 LSB | 0.143 LSB | 0.149 LSB |
| offset sigma | 0.0389 % | 0.0358 % | 0.0423 % |

The 400-sample run is the last against the other two: 0.97, 1.01 and 1.09 of the sizing record, and 1.06, 1.04 and 1.18 of the 40 samples. Over 400 samples DNL spans -0.199 to +0.238 LSB and INL -0.293 to +0.312 LSB, and every sample passes `inl_ok`. The whole DAC's static bench ran the same 400 samples, as committed in 556f0a6. Of the 375 that ran through, the sigma of the step from code 127 to 128 is 0.0518 LSB, the mean of the largest INL 0.143 LSB and the offset sigma 0.0406 %, 0.89, 0.97 and 1.04 of the sizing record. Their DNL spans -0.218 to +0.209 LSB and their INL -0.288 to +0.283 LSB, and every one passes `inl_ok`. `tools/dac_mc.py` now refuses a run that ngspice voided, since such a run still prints figures from the part it solved, and it read the 25 stopped samples as INL of up to 24 LSB before.

The sizing record's largest INL comes from a plain Monte Carlo of the segment sums in `tools/size_dac.tcl` (`largest_inl_mean_lsb`, 2000 draws with seed 1).
