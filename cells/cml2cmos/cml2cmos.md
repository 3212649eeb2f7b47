# cml2cmos

Slice 15.36 x 11.34 um (174.18 um2). Views beside this file: cml2cmos.cdl (hand), cml2cmos.lef, cml2cmos.v.

CML to CMOS: an NMOS pair over a tail from the bias track with a PMOS mirror load, then two CMOS inverters: a rail-to-rail Z that drives kit cells (its test: cml2cmos_bench.py, a PRBS7 transient on the extracted slice loaded by the kit's sg13g2_buf_1, at typ and slow).

## Measured (extracted slice, PRBS7 at 1 Gbit/s, loaded by the kit's sg13g2_buf_1)

| corner | Z high / low V | Z delay rise / fall ps | worst ps | buf_1 out delay ps | errors Z / buf_1 | IDD uA |
|---|---|---|---|---|---|---|
| typ | 1.200 / -0.000 | 365 / 473 | 482 | 476 | 0 / 0 of 127 | 69.6 |
| slow | 1.080 / 0.000 | 576 / 570 | 580 | 663 | 0 / 0 of 127 | 62.3 |
| fast | 1.320 / 0.000 | 229 / 396 | 404 | 350 | 0 / 0 of 127 | 82.3 |

## Arcs (arcs.py: each arc on its own, every rail timed at the middle of its own levels; 10 fF per output rail)

Worst arc of each kind (data: upper-level inputs; select: the lower-level inputs of the series-gated cells; clock) per output edge; the Liberty holds every arc over 4 input transitions x 4 loads.

| corner | arcs | input 20-80 ps | delay rise ps | delay fall ps | transition rise ps | transition fall ps |
|---|---|---|---|---|---|---|
| typ | data | 20 | 378.9 | 499.5 | 59.4 | 60.8 |
| typ | data | 90 | 383.2 | 497.1 | 59.7 | 61.1 |
| slow | data | 20 | 599.8 | 604.6 | 92.4 | 85.3 |
| slow | data | 90 | 602.1 | 601.9 | 92.4 | 85.3 |
| fast | data | 20 | 238.8 | 416.1 | 40.8 | 46.8 |
| fast | data | 90 | 244.8 | 415.2 | 41.5 | 46.8 |

Input pin capacitance fF (the pin's own charge over its own step, the others quiet; rise / fall):

| pin | typ | slow | fast |
|---|---|---|---|
| A_N | 32.4 / 32.4 | 32.6 / 32.6 | 31.7 / 31.7 |
| A_P | 18.2 / 18.2 | 19.2 / 19.2 | 17.0 / 16.9 |
| VBIAS | 35.6 | 34.3 | 37.1 |
