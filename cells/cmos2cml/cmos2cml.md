# cmos2cml

Slice 21.12 x 11.34 um (239.50 um2). Views beside this file: cmos2cml.cdl (hand), cmos2cml.lef, cmos2cml.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1485 ohm rppd
- pair W/L 16/0.13 um (16 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; inputs at the CML level VDD - swing/2

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | delay ps | 20-80 ps | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 235 | 220.2 | 94.5 | 119.4 | 10.0 | 219.4 | 952.69 | 4.342 | 7.432 | 0.93 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 227 | 200.3 | 103.2 | 143.7 | 7.5 | 199.6 | 820.36 | 4.109 | 7.855 | 0.90 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 247 | 243.6 | 84.9 | 100.3 | 10.0 | 242.8 | 1087.94 | 4.480 | 6.941 | 0.94 | 0/125 |

## Supply current

The IDD ripple of this cell is large (p-p/mean about 4) and not a CML property: the
rail-to-rail CMOS input (20 ps edges in the bench) couples through the 16 um input
device's gate-drain capacitance into Z_N and its load (spikes of ~0.5 mA for ~50 ps),
and the two input states bias the tail differently (the tail node follows A up),
which the per-rail loads correct for the swing but not for the current.

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
