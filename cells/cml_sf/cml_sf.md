# cml_sf

Slice 27.84 x 11.34 um (315.71 um2). Views beside this file: cml_sf.cdl (hand), cml_sf.lef, cml_sf.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended
- pair W/L 16/0.13 um (16 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; inputs at the CML level VDD - swing/2
- pair = each follower, tail = each follower's current source (i_tail per side); swing is the input's

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | delay ps | 20-80 ps | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 203 | 313.3 | 17.0 | 51.4 | 30.0 | 313.2 | 262.97 | 0.839 | 0.308 | 1.00 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 198 | 285.0 | 21.1 | 61.4 | 25.0 | 285.0 | 239.95 | 0.842 | 0.321 | 1.00 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 207 | 349.3 | 13.9 | 43.9 | 30.0 | 349.3 | 266.64 | 0.763 | 0.269 | 1.00 | 0/125 |

## Source follower (typ, schematic operating point)

- output impedance, measured dV/dI at Z_P: 406 ohm; the paper's 1/(gm+gds) from the follower's gm 2.017 mS and gds 139.6 uS: 464 ohm

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
