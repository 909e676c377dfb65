# CI time

CI must end within 60 minutes on a 2-core machine. Each release records here the time of `.ci/run` on a clean clone, measured with an empty `HOME`.

## Release 1, the five primitives, and the DAC's stack budget and core

The whole `.ci/run` on a clean clone of commit 8bf38e5, pinned to 2 cores with `taskset -c 0,1`, took 496 s of wall time, including the package install. The unit tests took 234 s of it. `tests/test_array_rails.py` extracts `rdp_unit_array_15x17` with `signoff extract` and simulates it three times, `tests/test_mirror_hand.py` and `tests/test_rppd_hand.py` each run 40 mismatch samples of their bench on the schematic, and `tests/test_dac_static.py` sweeps the DAC core's 256 codes at tt several times. The sign-off runs report the time of each of their checks, which overlap. On 2 cores they were as below.

| check | `signoff/prims.toml` | `signoff/dac.toml` |
|---|---|---|
| lvs | 65 s | 7 s |
| drc | 50 s | 14 s |
| pex | 68 s | 54 s |
| spec | 136 s | 20 s |
| faults | 37 s | |

Extraction and the spec check of the library are led by `rdp_unit_array_15x17`, which is extracted with wire resistance for the systematic weight error and then simulated over 40 mismatch samples. `rdp_dac_load` and `rdp_rppd_pair_x2` are extracted with wire resistance too. `rdp_rppd_pair_x16` is not, because with its resistance the extraction check took 488 s on 8 cores, against 56 s without.

## The DAC core's benches

`signoff/dac.toml` runs the analog core's static bench at each corner and over 40 mismatch samples at tt, and its soa bench at the four supply and temperature points of each corner. Each run below is one ngspice process on one thread, taken from the run folders of `signoff run signoff/dac.toml` and run again eight at a time on 8 cores.

| bench | tt | slow | fast |
|---|---|---|---|
| static, nominal | 17.0 s | 21.6 s | 25.7 s |
| static, one mismatch sample | 16.6 s | | |
| soa, each of four points | 34.0 to 38.3 s | 34.3 to 38.9 s | 33.5 to 42.6 s |

The 40 samples take 664 s, the three nominal static runs 64 s and the twelve soa runs 446 s, 1174 s of ngspice in all, or some 10 minutes on 2 cores. In the whole `.ci/run` on a clean clone of commit 6bed02f, pinned to 2 cores, the spec check of `signoff/dac.toml` took 767 s, the unit tests 563 s and the run 1584 s in all, with exit status 0. The soa bench is the larger share because it sweeps twice at each of its points. This leaves most of the 60 minutes to the settle bench and to the rotator configuration's benches.

## The whole DAC's settle bench

`signoff/dac.toml` also runs the settle bench of `rdp_dac8` at each corner. One run took 23 s in `signoff sim signoff/dac.toml settle --corner tt --schematic --samples 0`, and the spec check of `signoff run signoff/dac.toml` on 8 cores took 190 s with it against 173 s before. The decoder's and the drivers' tests, `tests/test_dac_decoder.py` and `tests/test_dac_driver.py`, took 99 s together on 8 cores.

## The whole DAC's static and soa benches

The whole DAC's static and soa benches step the code through a transient ("rdp_dac8 schematic", section Static and soa benches of the whole DAC). With them in `signoff/dac.toml` in place of the core's, `.ci/run` on a clean clone of commit fd9d191, pinned to 2 cores while a 400-sample run used the 6 others, took 3712 s and failed. Its unit tests took 541 s and the spec check of `signoff/dac.toml` 2948 s.

| bench | tt | slow | fast |
|---|---|---|---|
| static, nominal | 116 s | 93 s | 137 s |
| static, one mismatch sample | up to 115 s | | |
| soa, each of four points | 108 to 119 s | 82 to 103 s | 110 to 121 s |

The spec check's runs took 5827 s of ngspice, five times the core's 1174 s, so the benches stay outside CI until they are restructured. `tests/test_dac8_static.py` runs three of the whole DAC's transients and took 148 s on 6 cores, and `tests/test_dac_settle.py` seven settle runs.

With the whole DAC's benches outside CI, `.ci/run` on a clean clone of commit a51f2ed, pinned to 2 cores with an empty `HOME`, took 1681 s with other runs on the 6 other cores for its first 14 minutes, and ended with exit status 0. Its unit tests took 792 s, with the whole DAC's static and settle tests among them.

## The whole DAC in CI

The static and soa benches now solve the whole DAC at four codes and then sweep the core, and the agreement bench runs at the three corners ("rdp_dac8 schematic", section Static and soa benches). The unit tests run under two pytest-xdist workers, and each worker starts one ngspice run at a time on 2 cores. The times below are from `.ci/run` on a clean clone of commit 0d225f4, pinned to cores 0 and 1 while `make mc400` ran on the 6 others. They come from the run folders' file times, so they include the wait for a core.

| bench | tt | slow | fast |
|---|---|---|---|
| static, nominal | 69 s | 46 s | 46 s |
| static, one mismatch sample | 22 to 62 s, 1103 s for 40 | | |
| soa, each of four points | 48 to 51 s | 48 to 55 s | 46 to 53 s |
| agree | 64 s | 85 s | 61 s |
| settle | 20 s | 24 s | 23 s |

The spec check's runs took some 2140 s of ngspice, and the spec check of `signoff/dac.toml` 1092 s. That run took 2342 s in all, of which the unit tests took 1025 s.

`.ci/run` on a clean clone of commit 392cc0e, pinned to cores 2 and 3 with an empty `HOME`, took 2000 s, with the run above on cores 0 and 1 for its first 8 minutes. Every sign-off run ended in `SIGNOFF OPEN`, and `make sizing`, `make dac-mc` and `make gradient` passed.

| step | time |
|---|---|
| unit tests, 1174 passed and 4 listed misses | 768 s |
| `signoff run signoff/prims.toml`, spec check | 133 s |
| `signoff run signoff/dac.toml`, spec check | 1026 s |
| whole run | 2000 s |

The unit tests were meant to take about 8 minutes under two workers. They take 13 because `tests/test_dac8_static.py` runs the whole DAC's transient through all codes six times, at about two minutes a run, on one worker. That study stays outside the sign-off.

The same run on a clean clone of commit e2c671c, pinned to cores 0 and 1 with an empty `HOME` and nothing else on the machine, ended with exit status 0 after 1962 s. Its unit tests took 772 s and the spec check of `signoff/dac.toml` 972 s.

## Matched segment edges in CI

The settle bench now puts a time point every 10 ps for 2 ns after each carry edge and prints the base skew and excursions ("rdp_dac8 schematic", section Settling). In the clean-clone run below each of its three runs took 59 to 60 s, against 20 to 24 s before. `tests/test_dac_settle.py` runs the bench nine times, one of them at slow with every step at most 10 ps, about 230 s alone, `tests/test_dac_carry.py` runs the carry bench twice at some 200 s a run, and `tests/test_dac_driver.py` now runs the driver's transient at every condition.

`.ci/run` on a clean clone of commit d7ec9c2, pinned to cores 0 and 1 with an empty `HOME`, ended with exit status 0 after 3595 s. Every sign-off run ended in `SIGNOFF OPEN`, and `make sizing`, `make dac-mc` and `make gradient` passed.

| step | time |
|---|---|
| unit tests, 1274 passed and 4 listed misses | 1993 s |
| `signoff run signoff/prims.toml`, spec check | 162 s |
| `signoff run signoff/dac.toml`, spec check | 1356 s |
| whole run | 3595 s |

The whole run is just under the 60 minutes that CI is allowed, with no layout yet. The unit tests grew from 772 to 1993 s, and under two workers the settle, carry and driver test files each run their cases one at a time on one core. The carry bench's 10 ps steps throughout and the settle test's runs at tt are the first to restructure before the layout's extraction and its benches are added.
