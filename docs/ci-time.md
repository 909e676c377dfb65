# CI time

CI must end within 60 minutes on a 2-core machine. Each release records here the time of `.ci/run` on a clean clone, measured with an empty `HOME`.

## Release 1, guard ring and npn pair

The whole `.ci/run` on a clean clone took 43 s of wall time on 8 cores, including the package install. The steps were then timed one by one on a clean clone pinned to 2 cores with `taskset -c 0,1`.

| step | command | 2 cores |
|---|---|---|
| views | `make -j2 all` | 7 s |
| unit tests and structure check | `make test`, including the test venv | 13 s |
| prims sign-off | `signoff run signoff/prims.toml` | 29 s |

Within the sign-off run, DRC took 14 s, the fault run 13 s and the pair bench at three corners 9 s, partly in parallel.
