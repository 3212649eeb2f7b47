# cml2cmos

Slice 15.36 x 11.34 um (174.18 um2). Views beside this file: cml2cmos.cdl (hand), cml2cmos.lef, cml2cmos.v.

CML to CMOS: an NMOS pair over a tail from the bias track with a PMOS mirror load, then two CMOS inverters: a rail-to-rail Z that drives kit cells (its test: cml2cmos_bench.py, a PRBS7 transient on the extracted slice loaded by the kit's sg13g2_buf_1, at typ and slow).

## Measured (extracted slice, PRBS7 at 1 Gbit/s, loaded by the kit's sg13g2_buf_1)

| corner | Z high / low V | Z delay rise / fall ps | worst ps | buf_1 out delay ps | errors Z / buf_1 | IDD uA |
|---|---|---|---|---|---|---|
| typ | 1.200 / -0.000 | 365 / 473 | 482 | 476 | 0 / 0 of 127 | 69.6 |
| slow | 1.080 / 0.000 | 576 / 570 | 580 | 663 | 0 / 0 of 127 | 62.3 |
| fast | 1.320 / 0.000 | 229 / 396 | 404 | 350 | 0 / 0 of 127 | 82.3 |
