# CI time

CI must end within 60 minutes on a 2-core machine. Each release records here the time of `.ci/run` on a clean clone, measured with an empty `HOME`.

## Release 1, guard ring, npn pair and unit array

The whole `.ci/run` on a clean clone took 197 s of wall time on 8 cores, including the package install. The steps were then timed one by one on a clean clone pinned to 2 cores with `taskset -c 0,1`, 225 s in all.

| step | command | 2 cores |
|---|---|---|
| views | `make -j2 all` | 18 s |
| structure check | `make structure` | 3 s |
| unit tests | `make test`, including the test venv | 40 s |
| prims sign-off | `signoff run signoff/prims.toml` | 160 s |
| sizing against the Monte Carlo | `make sizing` | 5 s |

Within the sign-off run the spec check took 130 s and extraction 94 s, partly in parallel. Both are led by `rdp_unit_array_15x17`, which is extracted with wire resistance for the systematic weight error and then simulated over 40 mismatch samples.
