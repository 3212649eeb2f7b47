# cml_buf_x2

Slice 27.84 x 11.34 um (315.71 um2). Views beside this file: cml_buf_x2.cdl (hand), cml_buf_x2.lef, cml_buf_x2.v.

## Spec and sizing

- tail current 300 uA (reference), target swing 250 mV single-ended, load 773 ohm rppd
- pair W/L 16/0.13 um (16 fingers), tail W/L 60/0.2 um (40 fingers)
- supply 1.20 V nominal; inputs at the CML level VDD - swing/2

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 20 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 237 | 323.4 | 30.0 | 323.4 | 54.99 | 0.170 | 0.226 | 1.00 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 227 | 294.2 | 30.0 | 294.2 | 46.98 | 0.160 | 0.224 | 1.00 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 246 | 359.5 | 30.0 | 359.5 | 63.11 | 0.176 | 0.217 | 1.00 | 0/125 |

## Arcs (arcs.py: each arc on its own, every rail timed at the middle of its own levels; 20 fF per output rail)

Worst arc of each kind (data: upper-level inputs; select: the lower-level inputs of the series-gated cells; clock) per output edge; the Liberty holds every arc over 4 input transitions x 4 loads.

| corner | arcs | input 20-80 ps | delay rise ps | delay fall ps | transition rise ps | transition fall ps |
|---|---|---|---|---|---|---|
| typ | data | 20 | 32.5 | 31.5 | 52.8 | 41.8 |
| typ | data | 90 | 30.7 | 44.1 | 99.6 | 68.4 |
| slow | data | 20 | 36.9 | 35.5 | 57.7 | 48.3 |
| slow | data | 90 | 35.8 | 48.2 | 103.3 | 71.2 |
| fast | data | 20 | 29.2 | 28.8 | 47.8 | 36.4 |
| fast | data | 90 | 27.0 | 40.4 | 96.8 | 66.8 |

Input pin capacitance fF (the pin's own charge over its own step, the others quiet; rise / fall):

| pin | typ | slow | fast |
|---|---|---|---|
| A_N | 58.8 / 58.8 | 59.8 / 59.8 | 57.9 / 57.9 |
| A_P | 57.3 / 57.3 | 58.1 / 58.1 | 56.5 / 56.5 |
| VBIAS | 172.4 | 161.9 | 183.5 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
