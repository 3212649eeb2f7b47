# cml_buf_x4

Slice 50.88 x 11.34 um (576.98 um2). Views beside this file: cml_buf_x4.cdl (hand), cml_buf_x4.lef, cml_buf_x4.v.

## Spec and sizing

- tail current 600 uA (reference), target swing 250 mV single-ended, load 386 ohm rppd
- pair W/L 32/0.13 um (32 fingers), tail W/L 120/0.2 um (80 fingers)
- supply 1.20 V nominal; inputs at the CML level VDD - swing/2

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 40 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | delay ps | 20-80 ps | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 239 | 646.8 | 29.4 | 45.5 | 30.0 | 646.8 | 95.86 | 0.148 | 0.263 | 1.00 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 229 | 588.2 | 32.8 | 50.5 | 30.0 | 588.2 | 79.32 | 0.135 | 0.254 | 1.00 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 247 | 719.0 | 26.6 | 40.5 | 30.0 | 719.0 | 111.78 | 0.155 | 0.257 | 1.00 | 0/125 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
