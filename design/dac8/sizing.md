# rdp_dac8 sizing

The matching of `rdp_dac8` rests on four parts. They are the 255 unit sources in `rdp_unit_array_15x17`, the mirror reference whose gate sets `VB` for all of them, and the two `rppd` loads. The fourth is the splitter that feeds `IREF` to the X and the Y DAC from one reference (rule D3). The sizes are set by the rotator's 40-sample rows, where every sample keeps its phase within 0.7 degree and its amplitude within 0.2 dB with one committed ROM. These rows bind far harder than the DAC's own INL yield.

`tools/size_dac.tcl` reads the mismatch coefficients from the kit's model files and prints every prediction below. Its defaults are the sizes in this record. `make sizing` runs it against the last sign-off run of the unit array.

## Sizes

| part | device | size | operating point |
|---|---|---|---|
| unit source | `sg13_lv_nmos` | W 1.5 um, L 5 um, 255 in the 15 x 17 array | 3.92 uA (1 mA / 255), gm/Id 6.96 /V |
| mirror reference | `sg13_lv_nmos` | 240 um2, as 16 fingers of W 1.5 um, L 10 um | 34.2 uA at the units' `VB` |
| splitter mirror devices | `sg13_hv_pmos` | reference and one output for each DAC, 240 um2 each, as 4 fingers of W 10 um, L 6 um under cascodes of W 10 um, L 0.5 um | 34.2 uA each, gm/Id 3.18 /V |
| load | `rppd` | W 20 um, L 38.4 um, 1.92 squares, about 500 ohm | 0.5 V swing at 1 mA |

The drawn loads, `rdp_dac_load`, are about 100 ohm a side for the swing near 0.2 V that the stack budget is expected to set. Each side is four parallel `rppd` segments of W 11.2 um and L 17.2 um, 770 um2 in all like the load above. `tclsh tools/size_dac.tcl --load-width 44.8 --load-length 17.2` gives a load sigma of 0.055 % and an offset sigma of 0.039 %, as for the 500 ohm load, and all 40 samples pass with a probability of 0.996. The defaults keep the 500 ohm load until the stack budget fixes the swing.

The reference runs at twice the units' length to stay inside the 0.1 mA bias budget. At that length it carries 8.71 units' current, not 8, because the kit's threshold is lower at the longer length. An ngspice `op` at tt and 27 C of one finger of each length at the units' bias, Vgs = Vds = 0.49 V, gives a threshold of 0.210 V at L 5 um against 0.197 V at L 10 um, so a device of W 1.5 um and L 5 um carries 1.84 times one of W 1.5 um and L 10 um. `IREF` is therefore 34.2 uA for 3.92 uA a unit at tt and 27 C. The splitter `rdp_iref_split` is a wide-swing cascode mirror on `VDD`, and the budget takes the `sg13_hv_pmos` coefficients for its mirror devices.

## Predictions

Every figure in this table is printed by `tclsh tools/size_dac.tcl` with its defaults. The gm/Id values come from ngspice `op` runs at tt and 27 C in `build/sizing/`, one of the unit at 3.92 uA and one of the splitter's mirror device as a diode at 34.2 uA.

| figure | printed as | value |
|---|---|---|
| one unit | `unit_sigma_pct` | 1.04 % |
| step from code 127 to 128 | `midscale_step_sigma_pct` | 5.8 % of an LSB |
| INL at midscale | `inl_sigma_lsb` | 0.083 LSB |
| mirror reference, as a full-scale gain error | `reference_sigma_pct` | 0.19 % |
| one load | `load_sigma_pct` | 0.055 % |
| full-scale gain of one DAC (units, reference, loads) | `full_scale_sigma_pct` | 0.205 % |
| offset from the loads, as a share of the peak output | `offset_sigma_pct` | 0.039 % |
| one splitter output against the splitter's reference | `splitter_sigma_pct` | 0.142 % |
| X to Y gain, with the splitter | `xy_gain_sigma_pct` | 0.32 % |
| one rotator sample passes | `sample_pass_probability` | 0.9999 |
| all 40 samples pass | `pass_probability` | 0.996 |

The step from code 127 to 128 turns one 16-unit segment on and the 15 binary units off, while the other seven segments stay on. Its sigma is therefore the square root of 31 times the unit's, not of 255.

The reference sets `VB`, so its threshold error reaches the units through their gm/Id, as a unit's own does. A reference at lower gm/Id gains only on its current-factor term, and its area cannot be traded for gm/Id.

A splitter output and the splitter's reference are equal mirror devices on one gate voltage, so the output's sigma against the reference is that of the two devices' difference. The two outputs differ from each other by as much, and that difference enters the X to Y gain. The reference device's own error moves both DACs alike and drops out. The cascodes' mismatch is left out. It moves the mirror devices' drain voltages, which reach the output current only through the mirror devices' output conductance. In `rdp_iref_split` that conductance is not small. The wide topology leaves each mirror device 0.37 V across it at tt, against a saturation voltage of 0.41 V in an `op` of the schematic (`tests/test_mirror_hand.py::test_split_mirror_at_saturation_edge`), so the cascodes carry about a third of the splitter's variance, 0.087 % of the 0.155 % in the hand calculation below. The gm/Id is taken with the mirror device as a diode, which overstates the threshold term by about as much, and the measured spread stays below the prediction (section Bias mirror and splitter).

The offset is the midpoint of the end codes, (V(0) + V(255)) / 2, as a share of (V(255) - V(0)) / 2. Unequal loads give an offset sigma of the load sigma over the square root of 2.

The script stops with one line on stderr when a figure misses its target. The targets follow.

| target | option | value |
|---|---|---|
| unit sigma | `--unit-sigma-max` | at most 1.5 %, with 1 % the aim |
| full-scale sigma of one DAC | `--full-scale-sigma-max` | at most 0.3 % |
| offset sigma (rule D4), checked again by the static Monte Carlo | `--offset-sigma-max` | at most 0.06 % of the peak output |
| splitter sigma, one output against the splitter's reference | `--splitter-sigma-max` | at most 0.25 % |
| probability that all 40 samples pass | `--pass-min` | at least 0.9 |

The splitter target keeps the pass probability near 0.97 with the other parts at their sizes. `tclsh tools/size_dac.tcl --splitter-length 3.5` gives a splitter sigma of 0.238 % and a pass probability of 0.97. Rule D3's case of two outputs at 0.3 % each is 0.42 % in these terms, and already 0.33 % costs too much, since `tclsh tools/size_dac.tcl --splitter-length 2.5 --splitter-sigma-max 1 --pass-min 0.01` gives a pass probability of 0.85.

## Hand calculation of one unit

The kit gives 3.9 mV um for the threshold and 0.5 % um for the current factor. `sg13g2_moslv_mod_mismatch.lib` divides both by the square root of m W L for each device. It also draws each device's width with 4 nm and its length with 2 nm sigma, without area scaling.

| term | expression | value |
|---|---|---|
| threshold | 6.96 /V x 3.9 mV / sqrt(1.5 x 5) | 0.991 % |
| current factor | 0.5 % / sqrt(1.5 x 5) | 0.183 % |
| width | 4 nm / 1.5 um | 0.267 % |
| length | 2 nm / 5 um | 0.040 % |
| unit, root sum of squares | | 1.043 % |

The gate-area terms alone give 1.008 %. The width term adds about 4 % for this narrow unit. `tests/test_size_dac.py` holds the script to this sum within 1 %.

## Hand calculation of the splitter

The kit gives `sg13_hv_pmos` 4.5 mV um for the threshold and 0.4 % um for the current factor. `sg13g2_moshv_mod_mismatch.lib` divides both by the square root of m W L for each device and draws the width and the length with 3 nm sigma each, without area scaling. Every finger is a device of its own, so all four terms average over the 4 fingers of a mirror device.

| term | expression | value |
|---|---|---|
| threshold | 3.176 /V x 4.5 mV / sqrt(4 x 10 x 6) | 0.0923 % |
| current factor | 0.4 % / sqrt(4 x 10 x 6) | 0.0258 % |
| width | 3 nm / 10 um / sqrt(4) | 0.0150 % |
| length | 3 nm / 6 um / sqrt(4) | 0.0250 % |
| one mirror device, root sum of squares | | 0.1001 % |
| output against the reference, times sqrt(2) | | 0.1416 % |

`tests/test_size_dac.py` holds the script to this within 1 %, with the gm/Id from its `op`.

## Phase and amplitude budget

The terms below act on the phase error of a code measured against code 0. Each is given per sigma at its worst code and is printed by `tclsh tools/size_dac.tcl`.

| term | mechanism | per sigma |
|---|---|---|
| quantisation | the committed ROM on typical weights | 0.22 degree, fixed |
| X to Y gain | a gain error g moves the 45 degree code by g/2 radian | 0.092 degree (`gain_phase_deg`) |
| offset | moves code 128 against code 0 by twice its ratio to the radius | 0.045 degree (`offset_phase_deg`) |
| INL, both DACs | INL at midscale over the 127.5 LSB radius | 0.037 degree (`inl_phase_deg`) |

The X to Y gain sigma sums two full-scale gains and the splitter's two outputs against each other. Without the splitter it would be 0.29 %. The amplitude row leaves 0.12 dB to mismatch after 0.08 dB of ROM ripple, and gain and offset rarely reach it.

The probability comes from a Monte Carlo of the linearised rotator inside the script. Each DAC's weight at every code is its ideal weight plus errors that are linear in its 15 segment sums, its 4 binary groups, its reference, its splitter output and its two loads. That gives 46 normal variables for the pair. The ROM aims the 256 codes at a circle of the peak radius. A sample passes when its worst phase error stays within 0.7 - 0.22 degree and its amplitude spread within 0.2 - 0.08 dB, so quantisation and ripple are counted as if they fell on the worst code. The failure rate is found by directional sampling over 2000 directions with seed 1. Each direction adds the chi-square probability, with 46 degrees of freedom, that a sample along it reaches a row. This resolves failure rates near 1e-4, which plain sampling of that size could not. `--seed 2` and `--seed 3` give 0.995 and 0.994 for all 40 samples.

At the first figures of the sizing, a 110 um2 reference and loads of W 10 um and L 19.2 um, the full-scale sigma is 0.30 % and all 40 samples pass with a probability of only 0.58. This comes from `tclsh tools/size_dac.tcl --reference-area 110 --load-width 10 --load-length 19.2 --offset-sigma-max 1 --pass-min 0.01`. The 0.3 % full-scale target alone is therefore not enough, and the reference and loads above are sized for the probability target.

## Bias mirror and splitter

`rdp_dac_bias` is the DAC's reference, 16 fingers of W 1.5 um and L 10 um under `sg13_hv_nmos` cascodes of W 2 um and L 1 um, as a stacked cascode mirror. `IREF` flows into `IN`, the reference's two diodes set `VB` for the unit array and leave `IN` as the bias of the segment cascodes, and one output of the same size feeds the switch drivers' bias. `rdp_iref_split` is the splitter of rule D3, a wide cascode mirror of `sg13_hv_pmos` with the mirror devices above and cascodes of W 10 um and L 0.5 um. An external reference sinks 34.2 uA from its `IN`, and its two outputs source that current into the `IN` of the X and the Y DAC. The generator's sizes are in `lib/rdp/cells.tcl`.

`benches/prims/mirror_mc.sp` and `benches/prims/mirror_dc.sp` measure both cells. Their rows in `signoff/prims.toml` take the limits below.

| row | limit | reason |
|---|---|---|
| `split_out1_sigma`, `split_out2_sigma`, `split_xy_sigma` | at most 0.25 % over 40 samples | the splitter target above |
| `split_error` | -0.25 to +0.25 % at 1.15 and 1.5 V | a systematic split error below the full-scale sigma target of one DAC |
| `split_compliance` | at least 1.5 V | the top of the `IN` range of `rdp_dac_bias` |
| `split_rout` | at least 5 Mohm | keeps the current within 0.25 % over that range |
| `bias_in` | 1.15 to 1.5 V | the `IN` range over which the splitter is judged |
| `bias_ratio_sigma` | at most 0.5 % over 40 samples | about twice the hand figure of 0.26 %, as the drivers need no precision, so that a lost finger or centroid is caught while the 40-sample estimate keeps room |
| `bias_compliance` | at most 1.0 V | 0.2 V of room below the drivers' bias node at 1.2 V |
| `bias_rout` | at least 10 Mohm | keeps the drivers' bias within 0.07 % over 0.25 V |

The rows with a voltage run at each corner at the four combinations of 2.375 and 2.625 V with -40 and 125 C. The splitter judges the whole `IN` range at every combination, because the DAC's `IN` moves with its own corner, which need not be the splitter's.

`tests/test_mirror_hand.py` holds both benches to hand calculations at tt. The ratio sigma sums the threshold, current-factor, width and length terms of the kit's mismatch files for the mirror devices and the cascodes, with gm/Id and output conductance from an `op` of the schematic. The output resistance is (gm + gmb) ro ro of the output cascode over its mirror device.

| figure | hand | 40 samples, schematic, tt |
|---|---|---|
| `rdp_dac_bias`, output against `IREF` | 0.262 % | 0.235 % |
| `rdp_iref_split`, `OUT1` against the reference | 0.155 % | 0.128 % |
| `rdp_iref_split`, `OUT2` against the reference | 0.155 % | 0.149 % |
| `rdp_iref_split`, `OUT1` against `OUT2` | 0.155 % | 0.138 % |
| output resistance, `rdp_dac_bias` | 23.52 Mohm | 23.52 Mohm |
| output resistance, `rdp_iref_split` | 12.01 Mohm | 12.01 Mohm |

The test simulates the schematic with the seeds that signoff uses and must agree within 20 % on the sigma and within a factor of 2 on the resistance, which a missing gm ro term misses by a factor of 55 for the bias mirror and 23 for the splitter. The 40-sample estimate scatters by about 11 %, and the extracted cells draw the same seeds on other fingers, which is why the sign-off run reads 0.336 % for the bias ratio. `signoff sim signoff/prims.toml mirror_mc --corner tt --samples 300` gives 0.267 % for the bias ratio on the extracted cells and 0.257 % with `--schematic`, and 0.136 to 0.146 % for the splitter in both.

## Loads

`rdp_dac_load` is measured by `benches/prims/rppd_dc.sp` and `benches/prims/rppd_mc.sp` with wire resistance extracted. Their rows in `signoff/prims.toml` take the limits below.

| row | limit | reason |
|---|---|---|
| `load_mismatch` | sigma at most 0.12 % over 40 samples | the offset target, since the offset sigma is the load sigma over the square root of 2 and the difference of the two sides is the load sigma times the square root of 2 |
| `load_balance` | -0.04 to +0.04 % | a systematic offset of half the balance, at most a third of the offset target |
| `load_resistance` | -5 to +5 % against the kit's value at 27 C | the wiring may add half of the kit's 10 % spread of sheet resistance, which the stack budget then carries |
| `load_drift`, `x2_drift`, `x16_drift` | -4 to +4 % from -40 to 125 C | the kit gives `rppd` about 2.8 % over that range, and a resistor of another kind would be tens of percent off |

## Monte Carlo of the unit array

`benches/prims/array_mc.sp` runs the extracted `rdp_unit_array_15x17` with every drain at 0.6 V through a 0 V source. `VB` comes from a diode-connected replica on the bench at 16 x 3.92 uA. In each sample it prints the deviation of every group, scaled to the spread of one unit, as `unit_dev_pct` (19 values). It also prints their root mean square as `unit_sigma_pct` and the B0 current against 1/16 of the mean MSB group as `lsb_dev_pct`. A row with a statistic takes one value for each sample, so the unit sigma row reads the estimate from each sample and averages it.

| row | figure | statistic over 40 samples | limit | measured | predicted | ratio |
|---|---|---|---|---|---|---|
| `unit_sigma` | `array_mc.unit_sigma_pct` | mean | at most 1.5 % | 1.024 % | 1.043 % | 0.98 |
| `lsb_sigma` | `array_mc.lsb_dev_pct` | sigma | at most 1.5 % | 1.046 % | 1.045 % | 1.00 |

The measured values come from `signoff run signoff/prims.toml` at tt, on the array with its sources on Metal4 straps and the spread placement, extracted with wire resistance. The prediction and the Monte Carlo must agree within 20 %. `make sizing` checks this on the `unit_sigma` row, which it reads from `build/signoff/prims/spec/values.csv`. That row pools 19 groups in each sample, so 40 samples estimate the unit sigma to about 3 %. The `lsb_sigma` row rests on one value a sample, so its spread is about 11 %. The units are drawn in another order on every change of placement, so the same seeds fall on other devices. The row fill gave 1.063 % and 1.043 %, and an earlier run extracted without wire resistance gave 1.225 % on the first row.

## Gradients

The unit array's placement decides how a smooth threshold gradient turns into DNL and INL. `make gradient` draws the row fill of `rdp_unit_array_15x17` with `-placement rows` and runs `tools/gradient.py` on it and on the generated spread placement, each with its own switching order. Each unit's current is taken as 1 - gm/Id x dVt, with gm/Id at 6.96 /V and dVt reaching 1 mV at the active unit farthest from the centre.

| 1 mV bowl | row fill, order T01 to T15 | spread placement, its switching order |
|---|---|---|
| group error | -0.153 to +0.263 % | -0.054 to +0.263 % |
| INL | -0.088 to +0.018 LSB | -0.0093 to +0.0099 LSB |
| DNL | -0.043 to +0.012 LSB | -0.015 to +0.0039 LSB |

Linear gradients in x and in y give zero in both, since every group is point-symmetric. The largest group error is the single `B0` unit at the centre in both placements, which the placement cannot move. The spread placement reduces the INL under the bowl ninefold and costs no area, because it adds no routing track to any row.

`tests/test_gradient.py` holds the study to a 3 x 3 array worked by hand, under each gradient, and the row fill to the figures above.
