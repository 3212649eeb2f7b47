# Figures not yet met

The rows of flow/targets.toml that the last build falls short of, each with its measured
value (written by `make views`; `make unmet` prints them, .ci/run prints them last, and `make
release` refuses while any is here). 62 rows compared, 30 not met.

| target | from | cell | corner | measured | must be | unit |
|---|---|---|---|---|---|---|
| quiet supply | library | cml_buf_x1 | typ | 0.2066 | <= 0.02 |  |
| quiet supply | library | cml_buf_x1 | slow | 0.2003 | <= 0.02 |  |
| quiet supply | library | cml_buf_x2 | typ | 0.17 | <= 0.02 |  |
| quiet supply | library | cml_buf_x2 | slow | 0.1597 | <= 0.02 |  |
| quiet supply | library | cml_buf_x4 | typ | 0.1479 | <= 0.02 |  |
| quiet supply | library | cml_buf_x4 | slow | 0.1344 | <= 0.02 |  |
| quiet supply | library | cml_buf_ls1 | typ | 0.1117 | <= 0.02 |  |
| quiet supply | library | cml_buf_ls1 | slow | 0.1112 | <= 0.02 |  |
| quiet supply | library | cml_buf_ls2 | typ | 0.0796 | <= 0.02 |  |
| quiet supply | library | cml_buf_ls2 | slow | 0.0799 | <= 0.02 |  |
| quiet supply | library | cml_and2 | typ | 0.6536 | <= 0.02 |  |
| quiet supply | library | cml_and2 | slow | 0.6418 | <= 0.02 |  |
| quiet supply | library | cml_xor2 | typ | 0.2436 | <= 0.02 |  |
| quiet supply | library | cml_xor2 | slow | 0.2424 | <= 0.02 |  |
| quiet supply | library | cml_sel2 | typ | 0.2602 | <= 0.02 |  |
| quiet supply | library | cml_sel2 | slow | 0.2523 | <= 0.02 |  |
| quiet supply | library | cml_latch | typ | 0.2836 | <= 0.02 |  |
| quiet supply | library | cml_latch | slow | 0.2675 | <= 0.02 |  |
| quiet supply | library | cml_dff | typ | 0.1546 | <= 0.02 |  |
| quiet supply | library | cml_dff | slow | 0.1404 | <= 0.02 |  |
| quiet supply | library | cml_sf | typ | 0.8391 | <= 0.02 |  |
| quiet supply | library | cml_sf | slow | 0.8416 | <= 0.02 |  |
| quiet supply | library | cml_sf_cp | typ | 0.8521 | <= 0.02 |  |
| quiet supply | library | cml_sf_cp | slow | 0.8575 | <= 0.02 |  |
| quiet supply | library | cmos2cml | typ | 4.349 | <= 0.02 |  |
| quiet supply | library | cmos2cml | slow | 4.117 | <= 0.02 |  |
| flip-flop toggle | library | cml_dff | typ | 1.5 | >= 12 | GHz |
| flip-flop toggle | library | cml_dff | slow | 1.25 | >= 9.6 | GHz |
| buffer delay | library | cml_buf_x1 | typ | 34.75 | <= 15 | ps |
| demonstrator rate | library | cml_mux21_demo | typ | 3 | >= 25 | Gbit/s |
