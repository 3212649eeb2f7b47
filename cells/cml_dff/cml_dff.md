# cml_dff

Slice 61.44 x 11.34 um (696.73 um2). Views beside this file: cml_dff.cdl (hand), cml_dff.lef, cml_dff.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1870 ohm rppd
- pair W/L 12/0.13 um (12 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; lower-level inputs (S, B, CLK) 255 mV below the upper-level ones
- hold pair W/L 9/0.13 um (9 fingers)

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | clock-to-Q ps | 20-80 ps | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 1.25 | 231 | 266.6 | 176.8 | 571.4 | 2.0 | 266.6 | 41.20 | 0.155 | 0.389 | 0.92 | 0/125 |
| slow (1.08 V, 125 C) | 1.25 | 219 | 235.3 | 204.9 | 636.3 | 1.7 | 235.2 | 33.00 | 0.140 | 0.445 | 0.82 | 0/125 |
| fast (1.32 V, -40 C) | 1.25 | 244 | 306.7 | 153.0 | 529.1 | 2.0 | 306.7 | 51.42 | 0.168 | 0.341 | 0.97 | 0/125 |

## Set-up and hold (to CLK's rising edge; timing.py)

| corner | set-up ps | hold ps | divide-by-2 max clock GHz |
|---|---|---|---|
| typ | 128 | -106 | 1.50 |
| slow | 184 | -116 | 1.25 |
| fast | 100 | -88 | 2.00 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
