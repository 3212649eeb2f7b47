# cml_sf

Slice 20.16 x 11.34 um (228.61 um2). Views beside this file: cml_sf.cdl (hand), cml_sf.lef, cml_sf.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended
- pair W/L 16/0.13 um (16 fingers), tail W/L 20/0.2 um (10 fingers)
- supply 1.20 V nominal; inputs at the CML level VDD - swing/2
- pair = each follower, tail = each follower's current source (i_tail per side); swing is the input's

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail, 20 fF for x2)

| corner | rate Gbit/s | swing mV | I_tail uA | delay ps | 20-80 ps | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 205 | 306.0 | 12.1 | 39.5 | 30.0 | 306.0 | 211.26 | 0.690 | 1.00 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 201 | 280.2 | 14.1 | 44.5 | 30.0 | 280.2 | 191.94 | 0.685 | 1.00 | 0/125 |

## Source follower (typ, schematic operating point)

- output impedance, measured dV/dI at Z_P: 418 ohm; the paper's 1/(gm+gds) from the follower's gm 1.973 mS and gds 137.3 uS: 474 ohm

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
