# Quiet supply against the kit's own cells

IDD peak-to-peak over its mean under PRBS7, both sides extracted (Magic) and simulated by
this project on the same bench (kitcells.py): same streams, rate, 20 ps edges, 10 fF per
output, corner and supply, 1 ps step. The kit cells are extracted from the kit's GDS at run
time. Rates in Gbit/s; the kit cell's maximum is the highest of 1.25, 2.5, 5, 10 below which it makes no bit error.

| slice | kit cell | corner | rate | slice p-p/mean | kit p-p/mean | slice IDD uA | kit IDD uA | kit max rate | slice p-p/mean there | kit p-p/mean there |
|---|---|---|---|---|---|---|---|---|---|---|
| cml_buf_x1 | sg13g2_buf_1 | typ | 2.5 | 0.206 | 18.14 | 161.7 | 15.6 | 10 | 0.208 | 6.30 |
| cml_buf_x2 | sg13g2_buf_1 | typ | 2.5 | 0.170 | 18.14 | 323.4 | 15.6 | 10 | 0.172 | 6.30 |
| cml_sel2 | sg13g2_mux2_1 | typ | 2.5 | 0.260 | 34.64 | 133.6 | 24.2 | 2.5 | 0.260 | 34.64 |
| cml_latch | sg13g2_dfrbp_1 | typ | 1.25 | 0.288 | 7.85 | 133.4 | 56.3 | 1.25 | 0.288 | 7.85 |
| cml_dff | sg13g2_dfrbp_1 | typ | 1.25 | 0.198 | 7.85 | 266.6 | 56.3 | 1.25 | 0.198 | 7.85 |
| cml_buf_x1 | sg13g2_buf_1 | slow | 2.5 | 0.195 | 14.21 | 147.1 | 14.0 | 5 | 0.197 | 8.18 |
| cml_buf_x2 | sg13g2_buf_1 | slow | 2.5 | 0.158 | 14.21 | 294.1 | 14.0 | 5 | 0.159 | 8.18 |
| cml_sel2 | sg13g2_mux2_1 | slow | 2.5 | 0.252 | 29.12 | 118.0 | 21.6 | 2.5 | 0.252 | 29.12 |
| cml_latch | sg13g2_dfrbp_1 | slow | 1.25 | 0.273 | 8.12 | 117.7 | 49.9 | 1.25 | 0.273 | 8.12 |
| cml_dff | sg13g2_dfrbp_1 | slow | 1.25 | 0.197 | 8.12 | 235.3 | 49.9 | 1.25 | 0.197 | 8.12 |

## Area and power beside the kit cell (typ)

| slice | area um2 | power uW at its table rate | kit cell | kit area um2 (its Liberty) | kit power uW at that rate (our bench) |
|---|---|---|---|---|---|
| cml_buf_x1 | 179.6 | 194 | sg13g2_buf_1 | 7.26 | 18.7 |
| cml_buf_x2 | 315.7 | 388 | sg13g2_buf_1 | 7.26 | 18.7 |
| cml_sel2 | 359.3 | 160 | sg13g2_mux2_1 | 18.14 | 29.1 |
| cml_latch | 348.4 | 160 | sg13g2_dfrbp_1 | 52.62 | 67.6 |
| cml_dff | 696.7 | 320 | sg13g2_dfrbp_1 | 52.62 | 67.6 |

The paper's selector (InP HEMT SCFL, another process) runs at 80 Gbit/s; the slices'
maxima are in reports/characterization.csv (max_rate_gbps).

The slices draw a constant tail current (tens to hundreds of uA) and move it between
branches; the kit's CMOS cells draw almost nothing between edges and a spike at each one,
so their ratio is large and falls as the rate rises (more edges per mean). Target of the
user (issue 5): ratio <= 0.02; the slices sit at 0.15-0.3, set by the charge their outputs
and internal nodes swap at each edge (reported, not met).
