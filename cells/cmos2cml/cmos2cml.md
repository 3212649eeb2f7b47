# cmos2cml

Slice 21.12 x 11.34 um (239.50 um2). Views beside this file: cmos2cml.cdl (hand), cmos2cml.lef, cmos2cml.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1485 ohm rppd
- pair W/L 16/0.13 um (16 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; inputs at the CML level VDD - swing/2

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 235 | 220.2 | 10.0 | 219.4 | 954.31 | 4.349 | 7.422 | 0.93 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 227 | 200.3 | 7.5 | 199.6 | 821.99 | 4.117 | 7.845 | 0.90 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 247 | 243.6 | 10.0 | 242.8 | 1089.53 | 4.487 | 6.932 | 0.94 | 0/125 |

## Arcs (arcs.py: each arc on its own, every rail timed at the middle of its own levels; 10 fF per output rail)

Worst arc of each kind (data: upper-level inputs; select: the lower-level inputs of the series-gated cells; clock) per output edge; the Liberty holds every arc over 4 input transitions x 4 loads.

| corner | arcs | input 20-80 ps | delay rise ps | delay fall ps | transition rise ps | transition fall ps |
|---|---|---|---|---|---|---|
| typ | data | 20 | 77.6 | 81.8 | 228.9 | 287.1 |
| typ | data | 90 | 133.7 | 101.6 | 247.5 | 259.2 |
| slow | data | 20 | 84.2 | 85.2 | 261.0 | 323.1 |
| slow | data | 90 | 147.9 | 120.8 | 269.3 | 301.3 |
| fast | data | 20 | 70.7 | 78.9 | 204.3 | 247.1 |
| fast | data | 90 | 121.8 | 99.6 | 229.1 | 208.6 |

Input pin capacitance fF (the pin's own charge over its own step, the others quiet; rise / fall):

| pin | typ | slow | fast |
|---|---|---|---|
| A | 33.4 / 33.3 | 34.1 / 34.1 | 32.5 / 32.5 |
| VBIAS | 163.6 | 147.4 | 177.1 |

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
