# cml_term50

Slice 12.00 x 11.34 um (136.08 um2). Views beside this file: cml_term50.cdl (hand), cml_term50.lef, cml_term50.v.

50-ohm termination to VDD per rail (A_P, A_N): one wide rppd each (5 um x 0.695 um), sized from the kit's resistor model; for CML lines that leave the block.

## Stated DC test (dc_bench.py: 1 mA forced into each pin of the extracted slice)

| corner | resistor corner | R(A_P) ohm | R(A_N) ohm |
|---|---|---|---|
| typ | res_typ | 50.07 | 50.07 |
| slow | res_wcs | 53.17 | 53.17 |
| fast | res_bcs | 47.03 | 47.03 |
