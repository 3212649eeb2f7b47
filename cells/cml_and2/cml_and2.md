# cml_and2

Slice 30.24 x 11.34 um (342.92 um2). Views beside this file: cml_and2.cdl (hand), cml_and2.lef, cml_and2.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1870 ohm rppd
- pair W/L 12/0.13 um (12 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; lower-level inputs (S, B, CLK) 255 mV below the upper-level ones

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | delay ps | 20-80 ps | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 245 | 135.4 | 83.0 | 121.8 | 7.5 | 135.5 | 88.55 | 0.654 | 0.441 | 0.89 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 231 | 120.1 | 95.0 | 141.1 | 5.0 | 120.2 | 77.15 | 0.642 | 0.501 | 0.83 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 260 | 155.1 | 72.3 | 104.5 | 7.5 | 155.2 | 102.74 | 0.662 | 0.383 | 0.91 | 0/125 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
