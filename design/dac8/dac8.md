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

## Crossings

`benches/dac/crossings.toml` adds the six crossing corners of the plan to `signoff/dac.toml`, with `slow_cold` at `VDDD` 1.08 V. The core's static bench and the whole DAC's settle bench were run once at each with `signoff sim benches/dac/crossings.toml BENCH --corner NAME --schematic --samples 0`. Every binding row is met.

| crossing | DNL, largest | INL, largest | supply current of the core | settling | largest Vce, steps | glitch |
|---|---|---|---|---|---|---|
| `slow_cold` | 0.00016 LSB | 0.00014 LSB | 1.015 mA | 1.23 ns | 1.189 V | 3.69 pV s |
| `fast_hot_low` | 0.00066 LSB | 0.00063 LSB | 1.109 mA | 0.83 ns | 0.949 V | 1.84 pV s |
| `slow_mos_fast_passive` | 0.00043 LSB | 0.00039 LSB | 1.043 mA | 1.00 ns | 1.084 V | 2.16 pV s |
| `fast_mos_slow_passive` | 0.00033 LSB | 0.00033 LSB | 1.092 mA | 0.64 ns | 1.148 V | 1.95 pV s |
| `skew_sf` | 0.00048 LSB | 0.00047 LSB | 1.082 mA | 1.12 ns | 0.968 V | 2.65 pV s |
| `skew_fs` | 0.00053 LSB | 0.00051 LSB | 1.100 mA | 1.13 ns | 0.994 V | 2.75 pV s |

The glitch misses its stretch row at `slow_cold` as at slow. The whole DAC's static sweep has not been run at the crossings.

## Static sweep of the whole DAC

`benches/dac/dac8_static.sp` is the static bench of the core with the data pins of `rdp_dac8` driven from the code of `benches/dac/code.sp` through `benches/dac/code_drive.sp`. Its figures agree with the core's, but the decoder switches within one step of the sweep, the switch bases jump, and the sweep needs gmin stepping at about 200 of its points. One run of this deck, under `signoff sim` on the schematic with no samples, took 7 minutes at tt and 10 minutes at fast on a machine shared with other runs, against 17 and 26 s for the core's bench, so 40 samples would take over two hours on 2 cores. The static and soa rows are therefore still judged on the core in `signoff/dac.toml`, with the bench-side drive that the driver's figures bound.

| figure | tt | fast |
|---|---|---|
| DNL | -0.00009 to +0.00008 LSB | -0.00035 to +0.00004 LSB |
| INL | -0.00014 to +0.00014 LSB | -0.00035 to +0.00035 LSB |
| supply current | 1.401 mA | 1.418 mA |
| supply spread over the codes | 0.00007 uA | 0.00008 uA |

## Monte Carlo against the sizing record

`make mc400` runs the core's static bench over 400 samples at tt and compares three figures with the sizing record's prediction and with the 40 samples of the last `signoff run signoff/dac.toml`, each within 20 % (`tools/dac_mc.py`). `make dac-mc` makes the 40-sample comparison alone and runs in CI.

| figure | sizing | 40 samples | 400 samples |
|---|---|---|---|
| sigma of the step from code 127 to 128 | 0.0581 LSB | 0.0534 LSB | 0.0563 LSB |
| mean of the largest INL | 0.148 LSB | 0.143 LSB | 0.149 LSB |
| offset sigma | 0.0389 % | 0.0358 % | 0.0423 % |

The 400-sample run is the last against the other two: 0.97, 1.01 and 1.09 of the sizing record, and 1.06, 1.04 and 1.18 of the 40 samples. Over 400 samples DNL spans -0.199 to +0.238 LSB and INL -0.293 to +0.312 LSB, and every sample passes `inl_ok`. The sizing record's largest INL comes from a plain Monte Carlo of the segment sums in `tools/size_dac.tcl` (`largest_inl_mean_lsb`, 2000 draws with seed 1).
