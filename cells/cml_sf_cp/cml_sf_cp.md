# cml_sf_cp

Slice 28.80 x 11.34 um (326.59 um2). Views beside this file: cml_sf_cp.cdl (hand), cml_sf_cp.lef, cml_sf_cp.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended
- pair W/L 16/0.13 um (16 fingers), tail W/L 20/0.2 um (10 fingers)
- supply 1.20 V nominal; inputs at the CML level VDD - swing/2
- peaking capacitor W/L 4/0.5 um (4 fingers)
- pair = each follower, tail = each follower's current source (i_tail per side); swing is the input's

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail, 20 fF for x2)

| corner | rate Gbit/s | swing mV | I_tail uA | delay ps | 20-80 ps | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 205 | 306.2 | 10.4 | 59.5 | 40.0 | 306.2 | 222.09 | 0.725 | 0.99 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 201 | 280.5 | 14.3 | 72.5 | 30.0 | 280.5 | 203.75 | 0.726 | 0.98 | 0/125 |

## Source follower (typ, schematic operating point)

- output impedance, measured dV/dI at Z_P: 418 ohm; the paper's 1/(gm+gds) from the follower's gm 1.973 mS and gds 137.3 uS: 474 ohm
- peaking gain at typ (extracted): delay 12.1 ps without the capacitor, 10.4 ps with it: +16 % speed (the paper: about +15 %; compared, not a pass mark)
- peaking gain at slow (extracted): delay 14.1 ps without the capacitor, 14.3 ps with it: -1 % speed (the paper: about +15 %; compared, not a pass mark)

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
- peaking: about 15 % speed gain from capacitive peaking
