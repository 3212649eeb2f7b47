# cml_sf

Slice 27.84 x 11.34 um (315.71 um2). Views beside this file: cml_sf.cdl (hand), cml_sf.lef, cml_sf.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended
- pair W/L 16/0.13 um (16 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; inputs at the CML level VDD - swing/2
- pair = each follower, tail = each follower's current source (i_tail per side); swing is the input's

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 203 | 313.3 | 30.0 | 313.2 | 262.84 | 0.839 | 0.307 | 1.00 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 198 | 285.0 | 25.0 | 285.0 | 239.82 | 0.842 | 0.320 | 1.00 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 207 | 349.3 | 30.0 | 349.3 | 266.51 | 0.763 | 0.268 | 1.00 | 0/125 |

## Arcs (arcs.py: each arc on its own, every rail timed at the middle of its own levels; 10 fF per output rail)

Worst arc of each kind (data: upper-level inputs; select: the lower-level inputs of the series-gated cells; clock) per output edge; the Liberty holds every arc over 4 input transitions x 4 loads.

| corner | arcs | input 20-80 ps | delay rise ps | delay fall ps | transition rise ps | transition fall ps |
|---|---|---|---|---|---|---|
| typ | data | 20 | 14.1 | 30.4 | 36.3 | 67.1 |
| typ | data | 90 | 23.5 | 30.5 | 92.8 | 101.7 |
| slow | data | 20 | 16.2 | 37.3 | 42.3 | 79.1 |
| slow | data | 90 | 27.9 | 36.6 | 94.1 | 108.3 |
| fast | data | 20 | 12.5 | 24.4 | 31.9 | 57.7 |
| fast | data | 90 | 20.1 | 25.4 | 92.0 | 97.7 |

Input pin capacitance fF (the pin's own charge over its own step, the others quiet; rise / fall):

| pin | typ | slow | fast |
|---|---|---|---|
| A_N | 38.6 / 38.5 | 41.0 / 41.0 | 35.9 / 35.9 |
| A_P | 37.2 / 37.2 | 39.5 / 39.5 | 34.7 / 34.6 |
| VBIAS | 160.4 | 151.5 | 169.8 |

## Source follower (typ, schematic operating point)

- output impedance, measured dV/dI at Z_P: 406 ohm; the paper's 1/(gm+gds) from the follower's gm 2.017 mS and gds 139.6 uS: 464 ohm

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
