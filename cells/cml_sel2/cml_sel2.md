# cml_sel2

Slice 31.68 x 11.34 um (359.25 um2). Views beside this file: cml_sel2.cdl (hand), cml_sel2.lef, cml_sel2.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1863 ohm rppd
- pair W/L 12/0.13 um (12 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; lower-level inputs (S, B, CLK) 255 mV below the upper-level ones

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 239 | 133.6 | 5.0 | 133.6 | 34.77 | 0.260 | 0.533 | 0.78 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 224 | 118.0 | 2.5 | 118.0 | 29.78 | 0.252 | 0.617 | 0.68 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 255 | 153.6 | 5.0 | 153.6 | 40.06 | 0.261 | 0.452 | 0.81 | 0/125 |

## Arcs (arcs.py: each arc on its own, every rail timed at the middle of its own levels; 10 fF per output rail)

Worst arc of each kind (data: upper-level inputs; select: the lower-level inputs of the series-gated cells; clock) per output edge; the Liberty holds every arc over 4 input transitions x 4 loads.

| corner | arcs | input 20-80 ps | delay rise ps | delay fall ps | transition rise ps | transition fall ps |
|---|---|---|---|---|---|---|
| typ | data | 20 | 72.9 | 67.1 | 129.6 | 134.5 |
| typ | select | 20 | 141.8 | 164.0 | 207.1 | 163.9 |
| typ | data | 90 | 72.8 | 69.7 | 146.3 | 104.6 |
| typ | select | 90 | 137.3 | 157.6 | 233.1 | 153.6 |
| slow | data | 20 | 83.6 | 76.7 | 149.2 | 155.4 |
| slow | select | 20 | 167.1 | 190.3 | 242.2 | 191.7 |
| slow | data | 90 | 82.3 | 77.4 | 164.2 | 121.8 |
| slow | select | 90 | 161.9 | 183.9 | 265.6 | 182.3 |
| fast | data | 20 | 63.9 | 58.6 | 112.7 | 115.5 |
| fast | select | 20 | 120.8 | 140.7 | 177.0 | 140.0 |
| fast | data | 90 | 64.5 | 63.2 | 132.1 | 92.1 |
| fast | select | 90 | 117.6 | 135.8 | 204.3 | 128.9 |

Input pin capacitance fF (the pin's own charge over its own step, the others quiet; rise / fall):

| pin | typ | slow | fast |
|---|---|---|---|
| D0_N | 44.3 / 44.3 | 45.1 / 45.0 | 43.7 / 43.6 |
| D0_P | 42.2 / 42.2 | 42.7 / 42.7 | 41.9 / 41.8 |
| D1_N | 38.7 / 38.7 | 38.8 / 38.8 | 38.8 / 38.7 |
| D1_P | 42.2 / 42.2 | 42.7 / 42.6 | 41.8 / 41.8 |
| S_N | 41.6 / 41.6 | 42.2 / 42.2 | 41.1 / 41.1 |
| S_P | 39.3 / 39.3 | 39.8 / 39.8 | 39.0 / 38.9 |
| VBIAS | 89.9 | 86.2 | 94.2 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- selector rate: 80 Gbit/s measured (selector core > 75 Gbit/s simulated)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
