# cml_buf_x1

Slice 16.32 x 11.34 um (185.07 um2). Views beside this file: cml_buf_x1.cdl (hand), cml_buf_x1.lef, cml_buf_x1.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1546 ohm rppd
- pair W/L 8/0.13 um (8 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; inputs at the CML level VDD - swing/2

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 237 | 161.7 | 25.0 | 161.7 | 33.41 | 0.207 | 0.184 | 1.00 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 227 | 147.1 | 25.0 | 147.1 | 29.46 | 0.200 | 0.190 | 0.99 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 246 | 179.8 | 30.0 | 179.8 | 36.97 | 0.206 | 0.171 | 1.00 | 0/125 |

## Arcs (arcs.py: each arc on its own, every rail timed at the middle of its own levels; 10 fF per output rail)

Worst arc of each kind (data: upper-level inputs; select: the lower-level inputs of the series-gated cells; clock) per output edge; the Liberty holds every arc over 4 input transitions x 4 loads.

| corner | arcs | input 20-80 ps | delay rise ps | delay fall ps | transition rise ps | transition fall ps |
|---|---|---|---|---|---|---|
| typ | data | 20 | 37.7 | 35.5 | 59.1 | 48.8 |
| typ | data | 90 | 37.1 | 47.3 | 104.1 | 68.4 |
| slow | data | 20 | 42.7 | 39.9 | 66.5 | 56.6 |
| slow | data | 90 | 43.1 | 52.4 | 109.0 | 72.0 |
| fast | data | 20 | 33.2 | 31.3 | 53.2 | 41.8 |
| fast | data | 90 | 32.6 | 42.8 | 100.1 | 66.7 |

Input pin capacitance fF (the pin's own charge over its own step, the others quiet; rise / fall):

| pin | typ | slow | fast |
|---|---|---|---|
| A_N | 33.4 / 33.4 | 34.3 / 34.3 | 32.6 / 32.5 |
| A_P | 31.5 / 31.5 | 32.2 / 32.2 | 30.8 / 30.8 |
| VBIAS | 86.6 | 81.4 | 92.1 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
