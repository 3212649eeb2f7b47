# cml_buf_ls2

Slice 16.32 x 11.34 um (185.07 um2). Views beside this file: cml_buf_ls2.cdl (hand), cml_buf_ls2.lef, cml_buf_ls2.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1719 ohm rppd
- pair W/L 8/0.13 um (8 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; input 128 mV below the CML level VDD - swing/2
- outputs shifted 255 mV below VDD by the shift resistor RS (1753 ohm rppd, the whole tail current), the loads hang from VLS

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 238 | 145.5 | 25.0 | 145.5 | 11.58 | 0.080 | 0.184 | 0.99 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 226 | 130.3 | 20.0 | 130.3 | 10.41 | 0.080 | 0.191 | 0.99 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 250 | 164.5 | 30.0 | 164.5 | 12.66 | 0.077 | 0.168 | 1.00 | 0/125 |

## Arcs (arcs.py: each arc on its own, every rail timed at the middle of its own levels; 10 fF per output rail)

Worst arc of each kind (data: upper-level inputs; select: the lower-level inputs of the series-gated cells; clock) per output edge; the Liberty holds every arc over 4 input transitions x 4 loads.

| corner | arcs | input 20-80 ps | delay rise ps | delay fall ps | transition rise ps | transition fall ps |
|---|---|---|---|---|---|---|
| typ | data | 20 | 41.7 | 41.0 | 71.0 | 58.7 |
| typ | data | 90 | 30.5 | 60.4 | 104.3 | 67.6 |
| slow | data | 20 | 48.7 | 46.7 | 81.3 | 67.9 |
| slow | data | 90 | 38.3 | 66.0 | 111.7 | 73.6 |
| fast | data | 20 | 36.5 | 36.6 | 62.1 | 50.4 |
| fast | data | 90 | 25.6 | 55.1 | 99.1 | 64.4 |

Input pin capacitance fF (the pin's own charge over its own step, the others quiet; rise / fall):

| pin | typ | slow | fast |
|---|---|---|---|
| A_N | 33.6 / 33.6 | 34.4 / 34.4 | 32.9 / 32.9 |
| A_P | 31.7 / 31.7 | 32.3 / 32.3 | 31.1 / 31.1 |
| VBIAS | 91.8 | 85.9 | 98.3 |

## Output level (extracted, at the table rate)

Stated: Z high at VDD - 255 mV (the shift), low a swing below it.

| corner | VDD V | Z high V | VDD - Z high mV | Z low V |
|---|---|---|---|---|
| typ | 1.20 | 0.941 | 259 | 0.706 |
| slow | 1.08 | 0.824 | 256 | 0.603 |
| fast | 1.32 | 1.053 | 267 | 0.805 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
