# cml_buf_x2

Slice 27.84 x 11.34 um (315.71 um2). Views beside this file: cml_buf_x2.cdl (hand), cml_buf_x2.lef, cml_buf_x2.v.

## Spec and sizing

- tail current 300 uA (reference), target swing 250 mV single-ended, load 773 ohm rppd
- pair W/L 16/0.13 um (16 fingers), tail W/L 60/0.2 um (40 fingers)
- supply 1.20 V nominal; inputs at the CML level VDD - swing/2

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 20 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | delay ps | 20-80 ps | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 237 | 323.4 | 30.9 | 47.5 | 30.0 | 323.4 | 55.10 | 0.170 | 0.226 | 1.00 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 227 | 294.2 | 34.7 | 54.0 | 30.0 | 294.2 | 47.10 | 0.160 | 0.224 | 1.00 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 246 | 359.5 | 27.8 | 42.0 | 30.0 | 359.5 | 63.22 | 0.176 | 0.217 | 1.00 | 0/125 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
