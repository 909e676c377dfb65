# Design review

Each serious finding of the plan's design review is listed with the test or run that covers it in this project. A finding that no part built yet can cover is open, with the release that will cover it.

## First review

| id | finding | covered by |
|---|---|---|
| R1 | the loop holds at 180 degrees | open, release 3 (`dead_band` tests with starts at 177, 180 and 183 degrees, loop bench) |
| R2 | centroid symmetry is impossible for an odd group in an even array | `tests/test_generators.py` rejects an odd count per side of a pair, two odd groups, and an odd group in an even array with an option error, and checks that the DAC's group weights place point-symmetrically on 15 x 17 with `B0` at the centre. The structure check (`tests/test_structure.py`, `tests/test_structure_array.py`) passes the DAC's own `rdp_unit_array_15x17` and fails any group whose centroid is 10 nm off |
| R3 | sizing for the INL yield fails the binding Monte Carlo rows | `tools/size_dac.tcl` sizes from the rotator's 40-sample rows and `tests/test_size_dac.py` tests it. The unit-array Monte Carlo (`unit_sigma` row of `signoff/prims.toml`) agrees with the prediction within 20 % under `make sizing`. The static Monte Carlo of the whole DAC is open, release 2 |
| R4 | the calibrator spends the phase budget on its own objective | open, release 3 (calibrator tests) |
| R5 | a layout fault crashes the DNL bench | open, release 2 (`msb_unit_narrow` fault) |
| R6 | the ROM path disables either `[[rebuilt]]` or `sin_cos_swap` | open, release 3 (`sin_cos_swap` fault, `[[rebuilt]]` entry) |
| R7 | the worst collector-emitter voltage lies between the corners | open, release 2 (locked `at` on the soa rows, crossing runs) |
| R8 | the DAC cannot sit under the modulator as first drawn | open, release 2 (the DAC's design record, with rule D2 of the DAC design requirements) |
| R9 | CI time | "CI time", measured for release 1; the DAC benches are timed in release 2 |
| R10 | the 400-sample cross-check cannot see a factor of two | open, release 2 (`make mc400`) |

## Second review

Five cases were raised by reading the plan. The probes named below ran on the kit's models, and the resulting rules are in "rdp_dac8 design requirements", section Rules.

| case | finding | result | covered by |
|---|---|---|---|
| 1 | thin-oxide cascodes are overstressed when `VDD` is up and `IREF` is zero | holds: the cascode sees 1.74 V at -40 C and 1.89 V at 125 C (`benches/review/run.sh`, iref_off at mos_ff, 2.625 V) | rule D1, open until the DAC's soa bench exists, release 2 |
| 2 | the rotator stack does not close at 2.375 V and -40 C | holds and is worse than stated: -0.15 V is left at 100 uA (`benches/review/run.sh`, stack_budget at hbt_wcs) | rule D2, open until the DAC's design record, release 2 |
| 3 | the source of the two DACs' `IREF` is undefined | holds by the budget arithmetic | rule D3, open, releases 2 and 3 |
| 4 | the sizing budget omits the offset from load mismatch | holds by the budget arithmetic | rule D4, open, release 2 |
| 5 | no functional run covers the switch drivers at low `VDDD` and cold | holds by reading the crossings | rule D5, open, release 2 |

## Findings of this project

| finding | result | covered by |
|---|---|---|
| the plan's full-scale target of 0.3 % does not hold the 40-sample rows | at a 110 um2 reference and 10 x 19.2 um loads all 40 samples pass with a probability of only 0.15, so the reference is 240 um2 and the loads 20 x 38.4 um ("rdp_dac8 sizing", section Phase and amplitude budget) | `tools/size_dac.tcl` and its pass-probability target |
| the step from code 127 to 128 is one 16-unit segment against the 15 binary units | its sigma is the square root of 31 times the unit's, not of 255 | `tools/size_dac.tcl` |
| the kit draws each device's width and length with a sigma that does not scale with area | it adds about 4 % to the unit sigma of the 1.5 um wide unit | the hand calculation in `tests/test_size_dac.py` |
| dummies drawn with their gate contacts on the other side sit 190 nm off the units' channels | the array generator now draws them in line with the channels | the structure check, which measures the frame on the channels |
