# CI run time

`make test` (the README's test command, through .ci/run) on a fresh clone, pinned to two cores
with `taskset -c 0,1`, no standard input, on the 8-core development machine (2026-12-16):

| commit | cells | tests | wall time |
|---|---|---|---|
| 8190cba | 9 (8 logic + tap) | 136 passed | 356 s |

The whole library is rebuilt from source in that time (GDS, kit DRC of every cell and the
abutment array, kit LVS, Magic extraction, PRBS7 tables at typ and slow, the rate sweep at typ
and slow), then pytest runs with its damaged copies.
