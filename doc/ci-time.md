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

Extraction and the spec check of the library are led by `rdp_unit_array_15x17`, which is extracted with wire resistance for the systematic weight error and then simulated over 40 mismatch samples. `rdp_dac_load` and `rdp_rppd_pair_x2` are extracted with wire resistance too. `rdp_rppd_pair_x16` is not, because with its resistance the extraction check took 488 s on 8 cores, against 56 s without. The DAC configuration so far holds the stack budget, 12 small operating points at each corner, and extracts the array and the loads again. The core's static and soa benches are not in it yet. Run one at a time with `signoff sim` on 8 cores, the static bench with 40 samples took 106 s at tt and 131 s at slow, and the soa bench 20 to 27 minutes a corner, nearly all of it in the sweeps at -40 C ("rdp_dac8 analog core", section Open problems). One static sweep takes 4.8 s and one soa run 17.2 s at tt and 27 C in ngspice alone. Scaled by four to 2 cores, the static bench's 40 samples would take some 7 to 9 minutes a corner at tt and slow, which fits the 60 minutes, while the soa bench and the cold sweeps at fast would not.
