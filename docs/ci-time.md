# CI time

CI must end within 60 minutes on a 2-core machine. Each release records here the time of `.ci/run` on a clean clone, measured with an empty `HOME`.

## Release 1, guard ring, npn pair and unit array

The whole `.ci/run` on a clean clone took 118 s of wall time on 8 cores, including the package install. The steps were then timed one by one on a clean clone pinned to 2 cores with `taskset -c 0,1`, 150 s in all.

| step | command | 2 cores |
|---|---|---|
| views | `make -j2 all` | 17 s |
| structure check | `make structure` | 3 s |
| unit tests | `make test`, including the test venv | 39 s |
| prims sign-off | `signoff run signoff/prims.toml` | 85 s |
| sizing against the Monte Carlo | `make sizing` | 5 s |

Within the sign-off run the spec check took 56 s, most of it the 40 samples of the unit array, and DRC, LVS, extraction and the fault run took 27 to 35 s each, partly in parallel.
