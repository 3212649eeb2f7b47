# The slices against the kit's own cells

Both sides extracted (Magic) and simulated by this project on the same bench (kitcells.py): the
same PRBS7 streams, rate, 20 ps edges (12 ps 20-80 %), 10 fF per output, corner and supply,
1 ps step. The kit cells are extracted from the kit's GDS at run time. Rates in Gbit/s; a kit
cell's maximum is the highest of 1.25, 2.5, 5, 10 below which it makes no bit error. Written by `make views` (zeroripple.reports.kit_md).

## IDD peak-to-peak over its mean (the user's pass mark: slice below kit cell, typ and slow)

| slice | kit cell | corner | rate | slice p-p/mean | kit p-p/mean | slice IDD uA | kit IDD uA | kit max rate | slice p-p/mean there | kit p-p/mean there |
|---|---|---|---|---|---|---|---|---|---|---|
| cml_buf_x1 | sg13g2_buf_1 | typ | 2.5 | 0.207 | 18.14 | 161.7 | 15.6 | 10 | 0.208 | 6.30 |
| cml_buf_x2 | sg13g2_buf_1 | typ | 2.5 | 0.170 | 18.14 | 323.4 | 15.6 | 10 | 0.172 | 6.30 |
| cml_buf_x4 | sg13g2_buf_1 | typ | 2.5 | 0.148 | 18.14 | 646.8 | 15.6 | 10 | 0.150 | 6.30 |
| cml_buf_ls1 | sg13g2_buf_1 | typ | 2.5 | 0.112 | 18.14 | 160.6 | 15.6 | 10 | 0.111 | 6.30 |
| cml_buf_ls2 | sg13g2_buf_1 | typ | 2.5 | 0.080 | 18.14 | 145.5 | 15.6 | 10 | 0.081 | 6.30 |
| cml_and2 | sg13g2_mux2_1 | typ | 2.5 | 0.654 | 34.64 | 135.5 | 24.2 | 2.5 | 0.654 | 34.64 |
| cml_xor2 | sg13g2_mux2_1 | typ | 2.5 | 0.244 | 34.64 | 133.6 | 24.2 | 2.5 | 0.244 | 34.64 |
| cml_sel2 | sg13g2_mux2_1 | typ | 2.5 | 0.260 | 34.64 | 133.6 | 24.2 | 2.5 | 0.260 | 34.64 |
| cml_latch | sg13g2_dfrbp_1 | typ | 1.25 | 0.284 | 7.85 | 133.4 | 56.3 | 1.25 | 0.284 | 7.85 |
| cml_dff | sg13g2_dfrbp_1 | typ | 1.25 | 0.155 | 7.85 | 266.6 | 56.3 | 1.25 | 0.155 | 7.85 |
| cml_sf | sg13g2_buf_1 | typ | 2.5 | 0.839 | 18.14 | 313.2 | 15.6 | 10 | 0.838 | 6.30 |
| cml_sf_cp | sg13g2_buf_1 | typ | 2.5 | 0.852 | 18.14 | 313.4 | 15.6 | 10 | 0.915 | 6.30 |
| cmos2cml | sg13g2_buf_1 | typ | 2.5 | 4.349 | 18.14 | 219.4 | 15.6 | 10 | 4.441 | 6.30 |
| cml_buf_x1 | sg13g2_buf_1 | slow | 2.5 | 0.200 | 14.16 | 147.1 | 14.1 | 5 | 0.202 | 8.20 |
| cml_buf_x2 | sg13g2_buf_1 | slow | 2.5 | 0.160 | 14.16 | 294.2 | 14.1 | 5 | 0.161 | 8.20 |
| cml_buf_x4 | sg13g2_buf_1 | slow | 2.5 | 0.134 | 14.16 | 588.2 | 14.1 | 5 | 0.136 | 8.20 |
| cml_buf_ls1 | sg13g2_buf_1 | slow | 2.5 | 0.111 | 14.16 | 145.9 | 14.1 | 5 | 0.111 | 8.20 |
| cml_buf_ls2 | sg13g2_buf_1 | slow | 2.5 | 0.080 | 14.16 | 130.3 | 14.1 | 5 | 0.080 | 8.20 |
| cml_and2 | sg13g2_mux2_1 | slow | 2.5 | 0.642 | 28.83 | 120.2 | 21.9 | 2.5 | 0.642 | 28.83 |
| cml_xor2 | sg13g2_mux2_1 | slow | 2.5 | 0.242 | 28.83 | 118.0 | 21.9 | 2.5 | 0.242 | 28.83 |
| cml_sel2 | sg13g2_mux2_1 | slow | 2.5 | 0.252 | 28.83 | 118.0 | 21.9 | 2.5 | 0.252 | 28.83 |
| cml_latch | sg13g2_dfrbp_1 | slow | 1.25 | 0.268 | 8.21 | 117.7 | 51.1 | 1.25 | 0.268 | 8.21 |
| cml_dff | sg13g2_dfrbp_1 | slow | 1.25 | 0.140 | 8.21 | 235.2 | 51.1 | 1.25 | 0.140 | 8.21 |
| cml_sf | sg13g2_buf_1 | slow | 2.5 | 0.842 | 14.16 | 285.0 | 14.1 | 5 | 0.840 | 8.20 |
| cml_sf_cp | sg13g2_buf_1 | slow | 2.5 | 0.858 | 14.16 | 285.3 | 14.1 | 5 | 0.855 | 8.20 |
| cmos2cml | sg13g2_buf_1 | slow | 2.5 | 4.117 | 14.16 | 199.6 | 14.1 | 5 | 4.194 | 8.20 |
| cml_buf_x1 | sg13g2_buf_1 | fast | 2.5 | 0.206 | 25.95 | 179.8 | 17.0 | 10 | 0.207 | 6.53 |
| cml_buf_x2 | sg13g2_buf_1 | fast | 2.5 | 0.176 | 25.95 | 359.5 | 17.0 | 10 | 0.177 | 6.53 |
| cml_buf_x4 | sg13g2_buf_1 | fast | 2.5 | 0.155 | 25.95 | 719.0 | 17.0 | 10 | 0.157 | 6.53 |
| cml_buf_ls1 | sg13g2_buf_1 | fast | 2.5 | 0.111 | 25.95 | 178.8 | 17.0 | 10 | 0.111 | 6.53 |
| cml_buf_ls2 | sg13g2_buf_1 | fast | 2.5 | 0.077 | 25.95 | 164.5 | 17.0 | 10 | 0.076 | 6.53 |
| cml_and2 | sg13g2_mux2_1 | fast | 2.5 | 0.662 | 41.93 | 155.2 | 26.5 | 5 | 0.640 | 20.99 |
| cml_xor2 | sg13g2_mux2_1 | fast | 2.5 | 0.246 | 41.93 | 153.6 | 26.5 | 5 | 0.231 | 20.99 |
| cml_sel2 | sg13g2_mux2_1 | fast | 2.5 | 0.261 | 41.93 | 153.6 | 26.5 | 5 | 0.251 | 20.99 |
| cml_latch | sg13g2_dfrbp_1 | fast | 1.25 | 0.294 | 9.66 | 153.4 | 61.6 | 2.5 | 0.255 | 5.08 |
| cml_dff | sg13g2_dfrbp_1 | fast | 1.25 | 0.168 | 9.66 | 306.7 | 61.6 | 2.5 | 0.166 | 5.08 |
| cml_sf | sg13g2_buf_1 | fast | 2.5 | 0.763 | 25.95 | 349.3 | 17.0 | 10 | 0.764 | 6.53 |
| cml_sf_cp | sg13g2_buf_1 | fast | 2.5 | 0.769 | 25.95 | 349.4 | 17.0 | 10 | 0.804 | 6.53 |
| cmos2cml | sg13g2_buf_1 | fast | 2.5 | 4.487 | 25.95 | 242.8 | 17.0 | 10 | 4.582 | 6.53 |

## Delay at 10 fF per output (ps)

Slice: input 50 % to the differential output's zero crossing; kit cell on our bench: input 50 %
to output VDD/2; kit Liberty: the kit's own table (sg13g2_buf_1 A->X, sg13g2_mux2_1 A0->X, sg13g2_dfrbp_1 CLK->Q) at 12 ps input transition and 10 fF. Clocked cells: clock to Q.

| slice | kit cell | corner | slice | kit, our bench | kit, its Liberty | slice / kit (Liberty) |
|---|---|---|---|---|---|---|
| cml_buf_x1 | sg13g2_buf_1 | typ | 34.7 | 80.3 | 72.6 | 0.48 |
| cml_buf_x2 | sg13g2_buf_1 | typ | 30.9 | 80.3 | 72.6 | 0.43 |
| cml_buf_x4 | sg13g2_buf_1 | typ | 29.4 | 80.3 | 72.6 | 0.41 |
| cml_buf_ls1 | sg13g2_buf_1 | typ | 35.0 | 80.3 | 72.6 | 0.48 |
| cml_buf_ls2 | sg13g2_buf_1 | typ | 38.6 | 80.3 | 72.6 | 0.53 |
| cml_and2 | sg13g2_mux2_1 | typ | 83.0 | 142.4 | 113.6 | 0.73 |
| cml_xor2 | sg13g2_mux2_1 | typ | 97.0 | 142.4 | 113.6 | 0.85 |
| cml_sel2 | sg13g2_mux2_1 | typ | 91.7 | 142.4 | 113.6 | 0.81 |
| cml_latch | sg13g2_dfrbp_1 | typ | 167.7 | 220.2 | 200.0 | 0.84 |
| cml_dff | sg13g2_dfrbp_1 | typ | 176.8 | 220.2 | 200.0 | 0.88 |
| cml_sf | sg13g2_buf_1 | typ | 17.0 | 80.3 | 72.6 | 0.23 |
| cml_sf_cp | sg13g2_buf_1 | typ | 15.7 | 80.3 | 72.6 | 0.22 |
| cmos2cml | sg13g2_buf_1 | typ | 94.5 | 80.3 | 72.6 | 1.30 |
| cml_buf_x1 | sg13g2_buf_1 | slow | 39.3 | 127.4 | 111.6 | 0.35 |
| cml_buf_x2 | sg13g2_buf_1 | slow | 34.7 | 127.4 | 111.6 | 0.31 |
| cml_buf_x4 | sg13g2_buf_1 | slow | 32.8 | 127.4 | 111.6 | 0.29 |
| cml_buf_ls1 | sg13g2_buf_1 | slow | 39.5 | 127.4 | 111.6 | 0.35 |
| cml_buf_ls2 | sg13g2_buf_1 | slow | 43.8 | 127.4 | 111.6 | 0.39 |
| cml_and2 | sg13g2_mux2_1 | slow | 95.0 | 228.9 | 178.5 | 0.53 |
| cml_xor2 | sg13g2_mux2_1 | slow | 110.9 | 228.9 | 178.5 | 0.62 |
| cml_sel2 | sg13g2_mux2_1 | slow | 103.8 | 228.9 | 178.5 | 0.58 |
| cml_latch | sg13g2_dfrbp_1 | slow | 186.1 | 363.3 | 313.4 | 0.59 |
| cml_dff | sg13g2_dfrbp_1 | slow | 204.9 | 363.3 | 313.4 | 0.65 |
| cml_sf | sg13g2_buf_1 | slow | 21.1 | 127.4 | 111.6 | 0.19 |
| cml_sf_cp | sg13g2_buf_1 | slow | 21.9 | 127.4 | 111.6 | 0.20 |
| cmos2cml | sg13g2_buf_1 | slow | 103.2 | 127.4 | 111.6 | 0.93 |
| cml_buf_x1 | sg13g2_buf_1 | fast | 30.9 | 53.3 | 50.3 | 0.61 |
| cml_buf_x2 | sg13g2_buf_1 | fast | 27.8 | 53.3 | 50.3 | 0.55 |
| cml_buf_x4 | sg13g2_buf_1 | fast | 26.6 | 53.3 | 50.3 | 0.53 |
| cml_buf_ls1 | sg13g2_buf_1 | fast | 31.1 | 53.3 | 50.3 | 0.62 |
| cml_buf_ls2 | sg13g2_buf_1 | fast | 34.1 | 53.3 | 50.3 | 0.68 |
| cml_and2 | sg13g2_mux2_1 | fast | 72.3 | 92.8 | 75.4 | 0.96 |
| cml_xor2 | sg13g2_mux2_1 | fast | 84.8 | 92.8 | 75.4 | 1.13 |
| cml_sel2 | sg13g2_mux2_1 | fast | 80.8 | 92.8 | 75.4 | 1.07 |
| cml_latch | sg13g2_dfrbp_1 | fast | 148.9 | 144.2 | 135.0 | 1.10 |
| cml_dff | sg13g2_dfrbp_1 | fast | 153.0 | 144.2 | 135.0 | 1.13 |
| cml_sf | sg13g2_buf_1 | fast | 13.9 | 53.3 | 50.3 | 0.28 |
| cml_sf_cp | sg13g2_buf_1 | fast | 11.2 | 53.3 | 50.3 | 0.22 |
| cmos2cml | sg13g2_buf_1 | fast | 84.9 | 53.3 | 50.3 | 1.69 |

## Area and power (typ)

A slice draws its tail current whether it switches or not: its power is the same at its table
rate and at its maximum (both measured). The kit cell's static power is its Liberty leakage;
its power at a rate is from our bench.

| slice | area um2 | uW at table rate | uW at its max rate (Gbit/s) | kit cell | kit area um2 (Liberty) | kit leakage nW (Liberty) | kit uW at the slice's table rate | kit uW at its max rate |
|---|---|---|---|---|---|---|---|---|
| cml_buf_x1 | 185.1 | 194 | 193 (25) | sg13g2_buf_1 | 7.26 | 0.110 | 18.7 | 69.4 |
| cml_buf_x2 | 315.7 | 388 | 385 (30) | sg13g2_buf_1 | 7.26 | 0.110 | 18.7 | 69.4 |
| cml_buf_x4 | 577.0 | 776 | 769 (30) | sg13g2_buf_1 | 7.26 | 0.110 | 18.7 | 69.4 |
| cml_buf_ls1 | 185.1 | 193 | 192 (25) | sg13g2_buf_1 | 7.26 | 0.110 | 18.7 | 69.4 |
| cml_buf_ls2 | 185.1 | 175 | 174 (25) | sg13g2_buf_1 | 7.26 | 0.110 | 18.7 | 69.4 |
| cml_and2 | 342.9 | 163 | 163 (7.5) | sg13g2_mux2_1 | 18.14 | 0.246 | 29.1 | 29.1 |
| cml_xor2 | 348.4 | 160 | 160 (5) | sg13g2_mux2_1 | 18.14 | 0.246 | 29.1 | 29.1 |
| cml_sel2 | 359.3 | 160 | 160 (5) | sg13g2_mux2_1 | 18.14 | 0.246 | 29.1 | 29.1 |
| cml_latch | 348.4 | 160 | 160 (2.5) | sg13g2_dfrbp_1 | 52.62 | 0.567 | 67.6 | 67.6 |
| cml_dff | 696.7 | 320 | 319 (2) | sg13g2_dfrbp_1 | 52.62 | 0.567 | 67.6 | 67.6 |
| cml_sf | 315.7 | 376 | 384 (30) | sg13g2_buf_1 | 7.26 | 0.110 | 18.7 | 69.4 |
| cml_sf_cp | 326.6 | 376 | 382 (30) | sg13g2_buf_1 | 7.26 | 0.110 | 18.7 | 69.4 |
| cmos2cml | 239.5 | 263 | 259 (10) | sg13g2_buf_1 | 7.26 | 0.110 | 18.7 | 69.4 |

## The targets

The user's pass marks and the library's targets are one list, flow/targets.toml; the rows the
build does not meet, with their measured values, are in reports/unmet.md.

Why the ripple targets are hard: the slices draw a constant tail current and move it between branches; the kit's CMOS
cells draw almost nothing between edges and a spike at each one, so their ratio is large and
falls as the rate rises. What is left in the slices' ripple is the charge their outputs and
internal nodes (the tail node dips at every crossover) swap at each edge. Their speed is RC
limited by the frame: 1.6-1.9 kohm loads on 60-80 fF per output, half of it lane wiring
(docs/slice.md, 'What sets the speed').

A way to meet 0.02 that the library does not take: a capacitor inside the cell from its own supply
node to VSS. On the schematic buffer a 1.5 pF MOS capacitor behind ~50 ohm takes IDD p-p/mean from
0.149 to 0.012, but the ground current's goes from 0.24 to 0.28: the ripple only moves to the
ground pin, which an analog front end sees as well. The tables give the ground current's ratio
beside IDD's (iss_ripple); the level-shifting buffers' lower IDD ratio is partly this effect (their
shift resistor and the node behind it), their ground-current ratio is the buffers'.

## The paper beside us (InP HEMT SCFL, -5.2 V; another process: compared only)

| figure | paper | this library (typ, extracted) |
|---|---|---|
| selector rate | 80 Gbit/s measured | cml_sel2 5 Gbit/s (PRBS7, eye > 25% of the swing) |
| buffer rate | (buffers inside the 80 Gbit/s chain) | cml_buf_x1 25 Gbit/s |
| flip-flop | (not in the selector MUX) | cml_dff divide-by-2 up to 1.5 GHz |
| device and load | 20-um FETs, 130-ohm loads | spec per cell, cells/<cell>/<cell>.md |
| chip power | 2.7 W for the whole MUX IC | slices 0.16-0.39 mW each (table above) |
| IDD ripple | not reported | table above |
