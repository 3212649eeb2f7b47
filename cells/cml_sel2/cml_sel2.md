# cml_sel2

Slice 31.68 x 11.34 um (359.25 um2). Views beside this file: cml_sel2.cdl (hand), cml_sel2.lef, cml_sel2.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1863 ohm rppd
- pair W/L 12/0.13 um (12 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; lower-level inputs (S, B, CLK) 255 mV below the upper-level ones

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | delay ps | 20-80 ps | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 239 | 133.6 | 91.7 | 138.2 | 5.0 | 133.6 | 34.74 | 0.260 | 0.533 | 0.78 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 224 | 118.0 | 103.8 | 167.3 | 2.5 | 118.0 | 29.72 | 0.252 | 0.617 | 0.68 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 255 | 153.6 | 80.8 | 119.9 | 5.0 | 153.6 | 40.03 | 0.261 | 0.452 | 0.81 | 0/125 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- selector rate: 80 Gbit/s measured (selector core > 75 Gbit/s simulated)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
