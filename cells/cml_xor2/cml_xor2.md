# cml_xor2

Slice 30.72 x 11.34 um (348.36 um2). Views beside this file: cml_xor2.cdl (hand), cml_xor2.lef, cml_xor2.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1870 ohm rppd
- pair W/L 12/0.13 um (12 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; lower-level inputs (S, B, CLK) 255 mV below the upper-level ones

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 234 | 133.6 | 5.0 | 133.6 | 32.54 | 0.244 | 0.429 | 0.85 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 217 | 118.0 | 5.0 | 118.0 | 28.60 | 0.242 | 0.478 | 0.78 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 252 | 153.6 | 5.0 | 153.6 | 37.80 | 0.246 | 0.375 | 0.88 | 0/125 |

## Arcs (arcs.py: each arc on its own, every rail timed at the middle of its own levels; 10 fF per output rail)

Worst arc of each kind (data: upper-level inputs; select: the lower-level inputs of the series-gated cells; clock) per output edge; the Liberty holds every arc over 4 input transitions x 4 loads.

| corner | arcs | input 20-80 ps | delay rise ps | delay fall ps | transition rise ps | transition fall ps |
|---|---|---|---|---|---|---|
| typ | data | 20 | 62.0 | 57.3 | 131.4 | 119.5 |
| typ | select | 20 | 139.5 | 164.1 | 199.7 | 158.0 |
| typ | data | 90 | 61.4 | 62.7 | 145.2 | 95.0 |
| typ | select | 90 | 134.8 | 157.8 | 226.7 | 148.3 |
| slow | data | 20 | 71.3 | 66.5 | 149.4 | 137.4 |
| slow | select | 20 | 163.8 | 190.3 | 233.1 | 185.1 |
| slow | data | 90 | 69.2 | 70.2 | 161.9 | 109.3 |
| slow | select | 90 | 158.6 | 183.8 | 257.9 | 176.1 |
| fast | data | 20 | 54.0 | 49.5 | 114.6 | 102.8 |
| fast | select | 20 | 119.2 | 140.8 | 171.2 | 135.3 |
| fast | data | 90 | 55.1 | 56.6 | 131.0 | 85.2 |
| fast | select | 90 | 115.7 | 135.9 | 198.9 | 124.7 |

Input pin capacitance fF (the pin's own charge over its own step, the others quiet; rise / fall):

| pin | typ | slow | fast |
|---|---|---|---|
| A_N | 63.8 / 63.7 | 65.6 / 65.6 | 61.8 / 61.8 |
| A_P | 62.4 / 62.4 | 64.2 / 64.2 | 60.5 / 60.5 |
| B_N | 41.4 / 41.3 | 41.9 / 41.9 | 40.9 / 40.8 |
| B_P | 39.1 / 39.1 | 39.5 / 39.5 | 38.7 / 38.7 |
| VBIAS | 89.5 | 85.7 | 93.8 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
