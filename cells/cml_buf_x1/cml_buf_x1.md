# cml_buf_x1

Slice 16.32 x 11.34 um (185.07 um2). Views beside this file: cml_buf_x1.cdl (hand), cml_buf_x1.lef, cml_buf_x1.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1546 ohm rppd
- pair W/L 8/0.13 um (8 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; inputs at the CML level VDD - swing/2

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | delay ps | 20-80 ps | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 237 | 161.7 | 34.7 | 55.5 | 25.0 | 161.7 | 33.48 | 0.207 | 0.184 | 1.00 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 227 | 147.1 | 39.3 | 63.0 | 25.0 | 147.1 | 29.53 | 0.201 | 0.190 | 0.99 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 246 | 179.8 | 30.9 | 48.0 | 30.0 | 179.8 | 37.04 | 0.206 | 0.171 | 1.00 | 0/125 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
