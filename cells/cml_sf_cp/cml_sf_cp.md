# cml_sf_cp

Slice 28.80 x 11.34 um (326.59 um2). Views beside this file: cml_sf_cp.cdl (hand), cml_sf_cp.lef, cml_sf_cp.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended
- pair W/L 16/0.13 um (16 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; inputs at the CML level VDD - swing/2
- peaking capacitor W/L 4/0.5 um (4 fingers)
- pair = each follower, tail = each follower's current source (i_tail per side); swing is the input's

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 203 | 313.4 | 30.0 | 313.4 | 267.08 | 0.852 | 0.430 | 0.98 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 198 | 285.3 | 20.0 | 285.3 | 244.62 | 0.858 | 0.478 | 0.97 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 207 | 349.4 | 30.0 | 349.4 | 268.63 | 0.769 | 0.353 | 0.99 | 0/125 |

## Arcs (arcs.py: each arc on its own, every rail timed at the middle of its own levels; 10 fF per output rail)

Worst arc of each kind (data: upper-level inputs; select: the lower-level inputs of the series-gated cells; clock) per output edge; the Liberty holds every arc over 4 input transitions x 4 loads.

| corner | arcs | input 20-80 ps | delay rise ps | delay fall ps | transition rise ps | transition fall ps |
|---|---|---|---|---|---|---|
| typ | data | 20 | 14.5 | 29.5 | 51.5 | 98.8 |
| typ | data | 90 | 28.8 | 37.1 | 97.6 | 121.3 |
| slow | data | 20 | 17.2 | 40.5 | 63.4 | 120.8 |
| slow | data | 90 | 34.6 | 45.1 | 104.1 | 137.9 |
| fast | data | 20 | 12.7 | 20.5 | 44.3 | 82.3 |
| fast | data | 90 | 24.5 | 30.9 | 96.0 | 109.9 |

Input pin capacitance fF (the pin's own charge over its own step, the others quiet; rise / fall):

| pin | typ | slow | fast |
|---|---|---|---|
| A_N | 44.9 / 44.8 | 47.6 / 47.5 | 41.9 / 41.9 |
| A_P | 43.6 / 43.5 | 46.2 / 46.1 | 40.8 / 40.7 |
| VBIAS | 160.4 | 151.6 | 169.8 |

## Source follower (typ, schematic operating point)

- output impedance, measured dV/dI at Z_P: 406 ohm; the paper's 1/(gm+gds) from the follower's gm 2.017 mS and gds 139.6 uS: 464 ohm
- peaking gain at typ (extracted): delay 17.0 ps without the capacitor, 15.7 ps with it: +8 % speed (the paper: about +15 %; compared, not a pass mark)
- peaking gain at slow (extracted): delay 21.1 ps without the capacitor, 21.9 ps with it: -4 % speed (the paper: about +15 %; compared, not a pass mark)

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
- peaking: about 15 % speed gain from capacitive peaking
