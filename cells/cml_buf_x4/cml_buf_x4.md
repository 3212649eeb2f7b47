# cml_buf_x4

Slice 50.88 x 11.34 um (576.98 um2). Views beside this file: cml_buf_x4.cdl (hand), cml_buf_x4.lef, cml_buf_x4.v.

## Spec and sizing

- tail current 600 uA (reference), target swing 250 mV single-ended, load 386 ohm rppd
- pair W/L 32/0.13 um (32 fingers), tail W/L 120/0.2 um (80 fingers)
- supply 1.20 V nominal; inputs at the CML level VDD - swing/2

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 40 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 239 | 646.8 | 30.0 | 646.8 | 95.65 | 0.148 | 0.262 | 1.00 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 229 | 588.2 | 30.0 | 588.2 | 79.08 | 0.134 | 0.254 | 1.00 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 247 | 719.0 | 30.0 | 719.0 | 111.56 | 0.155 | 0.257 | 1.00 | 0/125 |

## Arcs (arcs.py: each arc on its own, every rail timed at the middle of its own levels; 40 fF per output rail)

Worst arc of each kind (data: upper-level inputs; select: the lower-level inputs of the series-gated cells; clock) per output edge; the Liberty holds every arc over 4 input transitions x 4 loads.

| corner | arcs | input 20-80 ps | delay rise ps | delay fall ps | transition rise ps | transition fall ps |
|---|---|---|---|---|---|---|
| typ | data | 20 | 30.4 | 30.3 | 49.9 | 39.9 |
| typ | data | 90 | 27.5 | 43.4 | 97.7 | 69.1 |
| slow | data | 20 | 34.3 | 33.5 | 54.7 | 45.4 |
| slow | data | 90 | 32.3 | 46.9 | 100.8 | 71.6 |
| fast | data | 20 | 27.6 | 27.8 | 45.7 | 35.2 |
| fast | data | 90 | 24.1 | 40.2 | 94.8 | 67.7 |

Input pin capacitance fF (the pin's own charge over its own step, the others quiet; rise / fall):

| pin | typ | slow | fast |
|---|---|---|---|
| A_N | 109.8 / 109.7 | 110.9 / 110.8 | 108.9 / 108.7 |
| A_P | 109.1 / 109.1 | 110.1 / 110.1 | 108.2 / 108.2 |
| VBIAS | 344.2 | 323.2 | 366.5 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
