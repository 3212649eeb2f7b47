# cml_latch

Slice 30.72 x 11.34 um (348.36 um2). Views beside this file: cml_latch.cdl (hand), cml_latch.lef, cml_latch.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1870 ohm rppd
- pair W/L 12/0.13 um (12 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; lower-level inputs (S, B, CLK) 255 mV below the upper-level ones
- hold pair W/L 9/0.13 um (9 fingers)

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | clock-to-Q ps | 20-80 ps | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 1.25 | 241 | 133.4 | 167.7 | 220.5 | 2.5 | 133.4 | 37.82 | 0.284 | 0.300 | 0.98 | 0/125 |
| slow (1.08 V, 125 C) | 1.25 | 221 | 117.8 | 186.1 | 244.7 | 2.5 | 117.7 | 31.49 | 0.267 | 0.369 | 0.95 | 0/125 |
| fast (1.32 V, -40 C) | 1.25 | 262 | 153.4 | 148.9 | 197.2 | 2.5 | 153.4 | 45.08 | 0.294 | 0.255 | 1.00 | 0/125 |

## Set-up and hold (to CLK's falling edge; timing.py)

| corner | set-up ps | hold ps | 
|---|---|---|
| typ | 62 | -22 | 
| slow | 72 | -13 | 
| fast | 53 | -31 | 

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
