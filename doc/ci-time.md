# CI time

CI must end within 60 minutes on a 2-core machine. Each release records here the time of `.ci/run` on a clean clone, measured with an empty `HOME`.

## Release 1, the five primitives, and the DAC's stack budget

The whole `.ci/run` on a clean clone of commit fdb997c, pinned to 2 cores with `taskset -c 0,1`, took 511 s of wall time, including the package install. The unit tests took 205 s of it. `tests/test_array_rails.py` extracts `rdp_unit_array_15x17` with `signoff extract` and simulates it three times, and `tests/test_mirror_hand.py` and `tests/test_rppd_hand.py` each run 40 mismatch samples of their bench on the schematic. The sign-off runs report the time of each of their checks, which overlap. On 2 cores they were as below.

| check | `signoff/prims.toml` | `signoff/dac.toml` |
|---|---|---|
| lvs | 55 s | 2 s |
| drc | 40 s | 15 s |
| pex | 91 s | 55 s |
| spec | 171 s | 24 s |
| faults | 37 s | |

Extraction and the spec check of the library are led by `rdp_unit_array_15x17`, which is extracted with wire resistance for the systematic weight error and then simulated over 40 mismatch samples. `rdp_dac_load` and `rdp_rppd_pair_x2` are extracted with wire resistance too. `rdp_rppd_pair_x16` is not, because with its resistance the extraction check took 488 s on 8 cores, against 56 s without. The DAC configuration so far holds the stack budget, 12 small operating points at each corner, and extracts the array and the loads again.
