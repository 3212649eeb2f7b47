# cml_xor2

Slice 30.72 x 11.34 um (348.36 um2). Views beside this file: cml_xor2.cdl (hand), cml_xor2.lef, cml_xor2.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1870 ohm rppd
- pair W/L 12/0.13 um (12 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; lower-level inputs (S, B, CLK) 255 mV below the upper-level ones

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | delay ps | 20-80 ps | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 234 | 133.6 | 97.0 | 147.7 | 5.0 | 133.6 | 32.52 | 0.243 | 0.429 | 0.85 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 217 | 118.0 | 110.9 | 171.9 | 5.0 | 118.0 | 28.58 | 0.242 | 0.478 | 0.78 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 252 | 153.6 | 84.8 | 127.6 | 5.0 | 153.6 | 37.84 | 0.246 | 0.375 | 0.88 | 0/125 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
