# Supply and headroom

Vds - Vdsat (PSP103 `vdss`) of every device carrying current, worst over the switched
input states, on the schematic at the table corners; required at slow: >= 50 mV. Written by `make views` (zeroripple.flow.headroom_md).

| cell | corner | VDD V | worst device | worst margin mV | all margins mV | gain |
|---|---|---|---|---|---|---|
| cml_buf_x1 | typ | 1.20 | MA | 240 | MA 240, MB 240, MT 376 | 1.33 |
| cml_buf_x1 | slow | 1.08 | MA | 220 | MA 220, MB 220, MT 235 | 1.23 |
| cml_buf_x2 | typ | 1.20 | MA | 240 | MA 240, MB 240, MT 376 | 1.33 |
| cml_buf_x2 | slow | 1.08 | MA | 220 | MA 220, MB 220, MT 235 | 1.23 |
| cml_and2 | typ | 1.20 | MBP | 69 | MAN 217, MAP 221, MBN 435, MBP 69, MT 186 | 1.55 |
| cml_and2 | slow | 1.08 | MT | 52 | MAN 197, MAP 203, MBN 409, MBP 54, MT 52 | 1.40 |
| cml_xor2 | typ | 1.20 | MS0 | 69 | M0A 220, M0B 220, M1A 220, M1B 220, MS0 69, MS1 69, MT 186 | 1.53 |
| cml_xor2 | slow | 1.08 | MT | 52 | M0A 201, M0B 201, M1A 201, M1B 201, MS0 54, MS1 54, MT 52 | 1.36 |
| cml_sel2 | typ | 1.20 | MS0 | 69 | M0A 220, M0B 220, M1A 220, M1B 220, MS0 69, MS1 69, MT 186 | 1.55 |
| cml_sel2 | slow | 1.08 | MT | 52 | M0A 202, M0B 202, M1A 202, M1B 202, MS0 54, MS1 54, MT 52 | 1.40 |
| cml_latch | typ | 1.20 | MS1 | 69 | M1A 217, M1B 217, MS1 69, MT 186 | 1.60 |
| cml_latch | slow | 1.08 | MT | 51 | M1A 197, M1B 197, MS1 54, MT 51 | 1.47 |
| cml_dff | typ | 1.20 | MS1 | 69 | M1A 217, M1B 217, MS1 69, MT 186 | 1.60 |
| cml_dff | slow | 1.08 | MT | 51 | M1A 197, M1B 197, MS1 54, MT 51 | 1.47 |
| cml_sf | typ | 1.20 | MIP | 235 | MFN 451, MFP 451, MIN 235, MIP 235 | 0.82 |
| cml_sf | slow | 1.08 | MIP | 102 | MFN 421, MFP 421, MIN 102, MIP 102 | 0.80 |
| cml_sf_cp | typ | 1.20 | MIP | 235 | MFN 451, MFP 451, MIN 235, MIP 235 | 0.82 |
| cml_sf_cp | slow | 1.08 | MIP | 102 | MFN 421, MFP 421, MIN 102, MIP 102 | 0.80 |
