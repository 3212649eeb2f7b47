# Figures not yet met

The rows of flow/targets.toml that the last build falls short of, each with its measured
value (written by `make views`; `make unmet` prints them, .ci/run prints them last, and `make
release` refuses while any is here). 62 rows compared, 33 not met.

| target | from | cell | corner | measured | must be | unit |
|---|---|---|---|---|---|---|
| quiet supply | library | cml_buf_x1 | typ | 0.207 | <= 0.02 |  |
| quiet supply | library | cml_buf_x1 | slow | 0.2007 | <= 0.02 |  |
| quiet supply | library | cml_buf_x2 | typ | 0.1704 | <= 0.02 |  |
| quiet supply | library | cml_buf_x2 | slow | 0.1601 | <= 0.02 |  |
| quiet supply | library | cml_buf_x4 | typ | 0.1482 | <= 0.02 |  |
| quiet supply | library | cml_buf_x4 | slow | 0.1348 | <= 0.02 |  |
| quiet supply | library | cml_buf_ls1 | typ | 0.1122 | <= 0.02 |  |
| quiet supply | library | cml_buf_ls1 | slow | 0.1117 | <= 0.02 |  |
| quiet supply | library | cml_buf_ls2 | typ | 0.08005 | <= 0.02 |  |
| quiet supply | library | cml_buf_ls2 | slow | 0.08035 | <= 0.02 |  |
| quiet supply | library | cml_and2 | typ | 0.6537 | <= 0.02 |  |
| quiet supply | library | cml_and2 | slow | 0.6419 | <= 0.02 |  |
| quiet supply | library | cml_xor2 | typ | 0.2434 | <= 0.02 |  |
| quiet supply | library | cml_xor2 | slow | 0.2422 | <= 0.02 |  |
| quiet supply | library | cml_sel2 | typ | 0.26 | <= 0.02 |  |
| quiet supply | library | cml_sel2 | slow | 0.2518 | <= 0.02 |  |
| quiet supply | library | cml_latch | typ | 0.2836 | <= 0.02 |  |
| quiet supply | library | cml_latch | slow | 0.2675 | <= 0.02 |  |
| quiet supply | library | cml_dff | typ | 0.1546 | <= 0.02 |  |
| quiet supply | library | cml_dff | slow | 0.1403 | <= 0.02 |  |
| quiet supply | library | cml_sf | typ | 0.8395 | <= 0.02 |  |
| quiet supply | library | cml_sf | slow | 0.842 | <= 0.02 |  |
| quiet supply | library | cml_sf_cp | typ | 0.8523 | <= 0.02 |  |
| quiet supply | library | cml_sf_cp | slow | 0.8578 | <= 0.02 |  |
| quiet supply | library | cmos2cml | typ | 4.342 | <= 0.02 |  |
| quiet supply | library | cmos2cml | slow | 4.109 | <= 0.02 |  |
| flip-flop toggle | library | cml_dff | typ | 1.5 | >= 12 | GHz |
| flip-flop toggle | library | cml_dff | slow | 1.25 | >= 9.6 | GHz |
| buffer delay | library | cml_buf_x1 | typ | 34.75 | <= 15 | ps |
| demonstrator rate | library | cml_mux21_demo | typ | 3 | >= 25 | Gbit/s |
| block within its limits | library | zr_block | typ | 27 | <= 0 | pins |
| block within its limits | library | zr_block | slow | 27 | <= 0 | pins |
| block within its limits | library | zr_block | fast | 26 | <= 0 | pins |
