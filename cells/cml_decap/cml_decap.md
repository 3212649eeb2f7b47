# cml_decap

Slice 14.88 x 11.34 um (168.74 um2). Views beside this file: cml_decap.cdl (hand), cml_decap.lef, cml_decap.v.

Supply decoupling: sg13_lv_nmos capacitors (gate on VDD, source/drain on VSS), L = 1 um, in the two rows whose lower rail is VSS; the bias track passes through.

## Stated DC/AC test (dc.py: the extracted slice between VDD and VSS)

| corner | C at 10 MHz fF | C at 1 GHz fF | leakage nA |
|---|---|---|---|
| typ | 693 | 693 | 24.8 |
| slow | 654 | 654 | 6.5 |
| fast | 729 | 729 | 91.8 |
