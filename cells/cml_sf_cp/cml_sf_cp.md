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

| corner | rate Gbit/s | swing mV | I_tail uA | delay ps | 20-80 ps | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 203 | 313.4 | 15.7 | 72.5 | 30.0 | 313.4 | 267.15 | 0.852 | 0.431 | 0.98 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 198 | 285.3 | 21.9 | 90.4 | 20.0 | 285.3 | 244.70 | 0.858 | 0.478 | 0.97 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 207 | 349.4 | 11.2 | 60.2 | 30.0 | 349.4 | 268.70 | 0.769 | 0.353 | 0.99 | 0/125 |

## Source follower (typ, schematic operating point)

- output impedance, measured dV/dI at Z_P: 406 ohm; the paper's 1/(gm+gds) from the follower's gm 2.017 mS and gds 139.6 uS: 464 ohm
- peaking gain at typ (extracted): delay 17.0 ps without the capacitor, 15.7 ps with it: +8 % speed (the paper: about +15 %; compared, not a pass mark)
- peaking gain at slow (extracted): delay 21.1 ps without the capacitor, 21.9 ps with it: -4 % speed (the paper: about +15 %; compared, not a pass mark)

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
- peaking: about 15 % speed gain from capacitive peaking
