# cml_and2

Slice 30.24 x 11.34 um (342.92 um2). Views beside this file: cml_and2.cdl (hand), cml_and2.lef, cml_and2.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1870 ohm rppd
- pair W/L 12/0.13 um (12 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; lower-level inputs (S, B, CLK) 255 mV below the upper-level ones

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 245 | 135.4 | 7.5 | 135.5 | 88.55 | 0.654 | 0.441 | 0.89 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 231 | 120.1 | 5.0 | 120.2 | 77.14 | 0.642 | 0.501 | 0.83 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 260 | 155.1 | 7.5 | 155.2 | 102.73 | 0.662 | 0.384 | 0.91 | 0/125 |

## Arcs (arcs.py: each arc on its own, every rail timed at the middle of its own levels; 10 fF per output rail)

Worst arc of each kind (data: upper-level inputs; select: the lower-level inputs of the series-gated cells; clock) per output edge; the Liberty holds every arc over 4 input transitions x 4 loads.

| corner | arcs | input 20-80 ps | delay rise ps | delay fall ps | transition rise ps | transition fall ps |
|---|---|---|---|---|---|---|
| typ | data | 20 | 73.7 | 65.9 | 130.2 | 113.3 |
| typ | select | 20 | 107.2 | 160.9 | 163.9 | 133.6 |
| typ | data | 90 | 72.6 | 69.3 | 143.5 | 92.3 |
| typ | select | 90 | 99.4 | 157.9 | 190.0 | 128.0 |
| slow | data | 20 | 84.2 | 75.8 | 148.2 | 130.5 |
| slow | select | 20 | 126.4 | 186.5 | 188.9 | 158.6 |
| slow | data | 90 | 81.9 | 77.4 | 159.2 | 106.0 |
| slow | select | 90 | 119.0 | 182.8 | 215.5 | 153.9 |
| fast | data | 20 | 64.5 | 57.6 | 113.3 | 98.2 |
| fast | select | 20 | 91.8 | 136.4 | 139.5 | 113.6 |
| fast | data | 90 | 64.6 | 62.5 | 130.0 | 83.5 |
| fast | select | 90 | 84.3 | 134.7 | 166.8 | 105.1 |

Input pin capacitance fF (the pin's own charge over its own step, the others quiet; rise / fall):

| pin | typ | slow | fast |
|---|---|---|---|
| A_N | 47.0 / 47.0 | 48.1 / 48.0 | 46.0 / 45.9 |
| A_P | 46.6 / 46.6 | 47.6 / 47.6 | 45.7 / 45.6 |
| B_N | 40.1 / 40.1 | 40.5 / 40.5 | 39.9 / 39.9 |
| B_P | 40.3 / 40.3 | 40.8 / 40.8 | 39.8 / 39.8 |
| VBIAS | 89.5 | 85.7 | 93.9 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
