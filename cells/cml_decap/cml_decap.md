# cml_decap

Slice 15.36 x 11.34 um (174.18 um2). Views beside this file: cml_decap.cdl (hand), cml_decap.lef, cml_decap.v.

Supply decoupling: sg13_lv_nmos capacitors (gate on VDD, source/drain on VSS), L = 1 um, in the two rows whose lower rail is VSS; the bias track passes through.

## Stated DC/AC test (dc_bench.py: the extracted slice between VDD and VSS)

| corner | C at 10 MHz fF | C at 1 GHz fF | leakage nA |
|---|---|---|---|
| typ | 676 | 676 | 24.2 |
| slow | 639 | 639 | 6.3 |
| fast | 710 | 710 | 89.6 |
