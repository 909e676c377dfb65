# CI time

CI must end within 60 minutes on a 2-core machine. Each release records here the time of `.ci/run` on a clean clone, measured with an empty `HOME`.

## Release 1, guard ring, npn pair and unit array

The whole `.ci/run` on a clean clone, pinned to 2 cores with `taskset -c 0,1`, took 635 s of wall time, including the package install. The unit tests took 246 s of it. `tests/test_array_rails.py` extracts `rdp_unit_array_15x17` with `signoff extract` and simulates it three times, and `tests/test_gradient.py` draws and studies several arrays. The sign-off run reports the time of each of its checks, which overlap. On 2 cores they were as below.

| check | 2 cores |
|---|---|
| lvs | 44 s |
| drc | 53 s |
| pex | 148 s |
| spec | 256 s |
| faults | 58 s |

Extraction and the spec check are led by `rdp_unit_array_15x17`, which is extracted with wire resistance for the systematic weight error and then simulated over 40 mismatch samples. Its DC bench also runs 19 small-signal analyses for the drain capacitance of each group. The pair bench, with its eight small-signal runs, took 7 s at one corner under `signoff sim signoff/prims.toml pair --corner tt`, extraction included.
