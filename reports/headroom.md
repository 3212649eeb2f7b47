# Supply and headroom

Vds - Vdsat (PSP103 `vdss`) of every device carrying current, worst over the switched
input states, on the schematic at the table corners; required at slow: >= 50 mV. Written by `make views` (zeroripple.reports.headroom_md).

| cell | corner | VDD V | worst device | worst margin mV | all margins mV | gain |
|---|---|---|---|---|---|---|
| cml_buf_x1 | typ | 1.20 | MA | 241 | MA 241, MB 241, MT 383 | 1.32 |
| cml_buf_x1 | slow | 1.08 | MA | 223 | MA 223, MB 223, MT 244 | 1.21 |
| cml_buf_x2 | typ | 1.20 | MA | 241 | MA 241, MB 241, MT 383 | 1.32 |
| cml_buf_x2 | slow | 1.08 | MA | 223 | MA 223, MB 223, MT 244 | 1.21 |
| cml_buf_x4 | typ | 1.20 | MA | 240 | MA 240, MB 240, MT 383 | 1.33 |
| cml_buf_x4 | slow | 1.08 | MA | 222 | MA 222, MB 222, MT 244 | 1.21 |
| cml_buf_ls1 | typ | 1.20 | MA | 119 | MA 119, MB 119, MT 375 | 1.32 |
| cml_buf_ls1 | slow | 1.08 | MA | 104 | MA 104, MB 104, MT 235 | 1.20 |
| cml_buf_ls2 | typ | 1.20 | MA | 104 | MA 104, MB 104, MT 267 | 1.36 |
| cml_buf_ls2 | slow | 1.08 | MA | 94 | MA 94, MB 94, MT 129 | 1.23 |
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
| cml_sf | typ | 1.20 | MIP | 244 | MFN 453, MFP 453, MIN 244, MIP 244 | 0.81 |
| cml_sf | slow | 1.08 | MIP | 112 | MFN 422, MFP 422, MIN 112, MIP 112 | 0.80 |
| cml_sf_cp | typ | 1.20 | MIP | 244 | MFN 453, MFP 453, MIN 244, MIP 244 | 0.81 |
| cml_sf_cp | slow | 1.08 | MIP | 112 | MFN 422, MFP 422, MIN 112, MIP 112 | 0.80 |
| cmos2cml | typ | 1.20 | MA | 215 | MA 215, MB 430, MR 806, MT 228 | 1.47 |
| cmos2cml | slow | 1.08 | MT | 92 | MA 189, MB 406, MR 652, MT 92 | 1.35 |
