# cml_dff

Slice 61.44 x 11.34 um (696.73 um2). Views beside this file: cml_dff.cdl (hand), cml_dff.lef, cml_dff.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1870 ohm rppd
- pair W/L 12/0.13 um (12 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; lower-level inputs (S, B, CLK) 255 mV below the upper-level ones
- hold pair W/L 9/0.13 um (9 fingers)

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 1.25 | 231 | 266.6 | 2.0 | 266.6 | 41.22 | 0.155 | 0.388 | 0.92 | 0/125 |
| slow (1.08 V, 125 C) | 1.25 | 219 | 235.3 | 1.7 | 235.2 | 33.02 | 0.140 | 0.445 | 0.82 | 0/125 |
| fast (1.32 V, -40 C) | 1.25 | 244 | 306.7 | 2.0 | 306.7 | 51.40 | 0.168 | 0.341 | 0.97 | 0/125 |

## Arcs (arcs.py: each arc on its own, every rail timed at the middle of its own levels; 10 fF per output rail)

Worst arc of each kind (data: upper-level inputs; select: the lower-level inputs of the series-gated cells; clock) per output edge; the Liberty holds every arc over 4 input transitions x 4 loads.

| corner | arcs | input 20-80 ps | delay rise ps | delay fall ps | transition rise ps | transition fall ps |
|---|---|---|---|---|---|---|
| typ | clock | 20 | 172.9 | 204.4 | 279.8 | 221.3 |
| typ | clock | 90 | 169.2 | 195.2 | 308.3 | 212.1 |
| slow | clock | 20 | 211.6 | 242.2 | 371.3 | 289.0 |
| slow | clock | 90 | 201.7 | 229.9 | 386.5 | 270.1 |
| fast | clock | 20 | 146.2 | 175.2 | 226.5 | 190.2 |
| fast | clock | 90 | 145.0 | 167.9 | 257.5 | 181.1 |

Input pin capacitance fF (the pin's own charge over its own step, the others quiet; rise / fall):

| pin | typ | slow | fast |
|---|---|---|---|
| CLK_N | 95.9 / 97.2 | 98.6 / 100.4 | 93.1 / 93.6 |
| CLK_P | 92.3 / 89.6 | 94.8 / 92.6 | 89.6 / 86.7 |
| D_N | 39.7 / 36.1 | 39.6 / 36.0 | 39.9 / 36.5 |
| D_P | 45.9 / 43.1 | 45.9 / 43.5 | 46.0 / 42.9 |
| VBIAS | 179.7 | 172.2 | 188.4 |

## Set-up and hold (to CLK's rising edge; timing.py, docs/setup_hold.md)

At a 20 ps clock and a 20 ps data transition; hold: the smallest time D may move after the edge with Q still delivering the old value.

| corner | set-up D rise ps | set-up D fall ps | hold D rise ps | hold D fall ps | min CLK high ps | min CLK low ps (-: none, a latch keeps its value) | divide-by-2 max clock GHz |
|---|---|---|---|---|---|---|---|
| typ | 122 | 192 | 10 | -21 | 186 | 206 | 1.5 |
| slow | 180 | 266 | 49 | 10 | 304 | 358 | 1.25 |
| fast | 92 | 146 | -9 | -36 | 137 | 160 | 2 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
