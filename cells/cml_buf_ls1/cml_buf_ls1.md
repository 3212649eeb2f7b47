# cml_buf_ls1

Slice 16.32 x 11.34 um (185.07 um2). Views beside this file: cml_buf_ls1.cdl (hand), cml_buf_ls1.lef, cml_buf_ls1.v.

## Spec and sizing

- tail current 150 uA (reference), target swing 250 mV single-ended, load 1556 ohm rppd
- pair W/L 8/0.13 um (8 fingers), tail W/L 30/0.2 um (20 fingers)
- supply 1.20 V nominal; inputs at the CML level VDD - swing/2
- outputs shifted 128 mV below VDD by the shift resistor RS (794 ohm rppd, the whole tail current), the loads hang from VLS

## Measured (Magic extraction: substrate and coupling C; ngspice; PRBS7; 10 fF per output rail)

Each corner runs on the extraction style flow/constraints.toml pairs with it: typ ngspice(), slow ngspice(hrhc), fast ngspice(lrlc).

| corner | rate Gbit/s | swing mV | I_tail uA | max rate Gbit/s | IDD mean uA | IDD p-p uA | IDD p-p/mean | ground current p-p/mean | eye | errors |
|---|---|---|---|---|---|---|---|---|---|---|
| typ (1.20 V, 25 C) | 2.50 | 236 | 160.6 | 25.0 | 160.6 | 17.95 | 0.112 | 0.172 | 1.00 | 0/125 |
| slow (1.08 V, 125 C) | 2.50 | 226 | 145.9 | 25.0 | 145.9 | 16.22 | 0.111 | 0.178 | 0.99 | 0/125 |
| fast (1.32 V, -40 C) | 2.50 | 245 | 178.8 | 30.0 | 178.8 | 19.85 | 0.111 | 0.157 | 1.00 | 0/125 |

## Arcs (arcs.py: each arc on its own, every rail timed at the middle of its own levels; 10 fF per output rail)

Worst arc of each kind (data: upper-level inputs; select: the lower-level inputs of the series-gated cells; clock) per output edge; the Liberty holds every arc over 4 input transitions x 4 loads.

| corner | arcs | input 20-80 ps | delay rise ps | delay fall ps | transition rise ps | transition fall ps |
|---|---|---|---|---|---|---|
| typ | data | 20 | 38.1 | 37.1 | 62.6 | 50.7 |
| typ | data | 90 | 31.0 | 53.1 | 105.0 | 65.6 |
| slow | data | 20 | 43.6 | 41.4 | 70.8 | 58.7 |
| slow | data | 90 | 37.8 | 58.1 | 110.6 | 70.2 |
| fast | data | 20 | 33.3 | 33.0 | 55.9 | 43.7 |
| fast | data | 90 | 26.5 | 48.4 | 100.6 | 63.9 |

Input pin capacitance fF (the pin's own charge over its own step, the others quiet; rise / fall):

| pin | typ | slow | fast |
|---|---|---|---|
| A_N | 33.6 / 33.6 | 34.5 / 34.5 | 32.8 / 32.8 |
| A_P | 31.7 / 31.7 | 32.4 / 32.4 | 31.1 / 31.0 |
| VBIAS | 89.0 | 83.6 | 94.9 |

## Output level (extracted, at the table rate)

Stated: Z high at VDD - 128 mV (the shift), low a swing below it.

| corner | VDD V | Z high V | VDD - Z high mV | Z low V |
|---|---|---|---|---|
| typ | 1.20 | 1.068 | 132 | 0.833 |
| slow | 1.08 | 0.946 | 134 | 0.723 |
| fast | 1.32 | 1.186 | 134 | 0.941 |

## The paper beside us (another process; compared only)

- device: 20-um FETs, 130-ohm loads (InAlAs/InGaAs/InP HEMT SCFL)
- output swing: 1100 mVpp at 60 Gbit/s (MUX output)
- rise fall: about 9 ps 20-80 % at 80 Gbit/s (instrument-limited)
