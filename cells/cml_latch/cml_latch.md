# cml_latch

Slice 30.72 x 11.34 um (348.36 um2). Views beside this file: cml_latch.cdl (hand), cml_latch.lef, cml_latch.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1870 ohm rppd
- pair W/L 12/0.13 um (12 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; lower-level inputs (S, B, CLK) 255 mV below the upper-level ones
- hold pair W/L 9/0.13 um (9 fingers)

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 1.25 | 241 | 133.4 | 2.5 | 133.4 | 37.82 | 0.284 | 0.299 | 0.98 | 0/125 |
| slow (1.08 V, 125 C) | 1.25 | 221 | 117.8 | 2.5 | 117.7 | 31.50 | 0.268 | 0.369 | 0.95 | 0/125 |
| fast (1.32 V, -40 C) | 1.25 | 262 | 153.4 | 2.5 | 153.4 | 45.08 | 0.294 | 0.255 | 1.00 | 0/125 |

## Arcs (arcs.py: each arc on its own, every rail timed at the middle of its own levels; 10 fF per output rail)

Worst arc of each kind (data: upper-level inputs; select: the lower-level inputs of the series-gated cells; clock) per output edge; the Liberty holds every arc over 4 input transitions x 4 loads.

| corner | arcs | input 20-80 ps | delay rise ps | delay fall ps | transition rise ps | transition fall ps |
|---|---|---|---|---|---|---|
| typ | data | 20 | 115.0 | 115.8 | 214.0 | 228.5 |
| typ | clock | 20 | 164.2 | 198.9 | 235.8 | 209.9 |
| typ | data | 90 | 117.2 | 99.2 | 222.7 | 205.1 |
| typ | clock | 90 | 155.9 | 182.7 | 251.5 | 199.7 |
| slow | data | 20 | 130.4 | 132.5 | 242.3 | 259.8 |
| slow | clock | 20 | 191.4 | 229.1 | 267.5 | 238.6 |
| slow | data | 90 | 131.4 | 114.4 | 249.5 | 234.3 |
| slow | clock | 90 | 181.9 | 210.8 | 278.8 | 229.6 |
| fast | data | 20 | 101.5 | 101.0 | 188.3 | 200.0 |
| fast | clock | 20 | 141.3 | 173.0 | 208.6 | 183.5 |
| fast | data | 90 | 105.4 | 88.1 | 198.8 | 180.0 |
| fast | clock | 90 | 134.3 | 159.0 | 226.7 | 172.7 |

Input pin capacitance fF (the pin's own charge over its own step, the others quiet; rise / fall):

| pin | typ | slow | fast |
|---|---|---|---|
| CLK_N | 40.7 / 41.7 | 41.0 / 42.2 | 40.3 / 41.2 |
| CLK_P | 38.0 / 37.3 | 38.6 / 37.8 | 37.6 / 36.8 |
| D_N | 35.8 / 35.8 | 35.9 / 35.8 | 36.1 / 36.0 |
| D_P | 42.9 / 42.8 | 43.5 / 43.4 | 42.4 / 42.4 |
| VBIAS | 89.6 | 85.9 | 94.0 |

## Set-up and hold (to CLK's falling edge; timing.py, docs/setup_hold.md)

At a 20 ps clock and a 20 ps data transition; hold: the smallest time D may move after the edge with Q still delivering the old value.

| corner | set-up D rise ps | set-up D fall ps | hold D rise ps | hold D fall ps | min CLK high ps | min CLK low ps (-: none, a latch keeps its value) |
|---|---|---|---|---|---|---|
| typ | 53 | 72 | -1 | -17 | 188 | - |
| slow | 64 | 88 | 14 | -1 | 299 | - |
| fast | 45 | 61 | -13 | -24 | 134 | - |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
