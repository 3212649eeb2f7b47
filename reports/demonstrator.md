# The 2:1 MUX demonstrator (cml_mux21_demo)

The 2:1 MUX datapath demonstrator: one row of library slices abutted with no routing channel, joined over the slices on Metal3 (generators/row.py): tap, the bias (cml_tail_mirror), the clock buffer (cml_buf_ls1 + cml_buf_ls2: the clock down to the select level), two input buffers (cml_buf_x1), the selector (cml_sel2), the output driver (cml_buf_x2), tap. Z = CLK ? D1 : D0: two half-rate streams in, one full-rate stream out (its test: demo_bench.py).

## Measured (extracted row, two independent half-rate PRBS7 streams, 20 fF per output rail)

A full rate passes with zero bit errors and an eye above 25% of the one-zero distance; the maximum is the highest rate below which every swept rate passes. IDD is the whole row's (bias slice included; the reference current comes from the bench).

| corner | full rate Gbit/s | errors | eye | settled swing mV | CLK to Z ps | IDD mean uA | IDD p-p uA | IDD p-p/mean |
|---|---|---|---|---|---|---|---|---|
| typ | 2.5 | 0/252 | 0.65 | 221 | 393 | 1074 | 71.3 | 0.066 |
| typ | 3 | 0/252 | 0.49 | 215 | 369 | 1072 | 73.5 | 0.069 |
| typ | 4 | 0/252 | 0.17 | 205 | 328 | 1069 | 75.6 | 0.071 |
| typ | 5 | 21/252 | -0.16 | 198 | 270 | 1067 | 77.4 | 0.073 |
| typ | 7.5 | 53/252 | -1.25 | 191 | 205 | 1063 | 86.7 | 0.082 |
| slow | 2.5 | 0/252 | 0.47 | 190 | 429 | 971 | 53.1 | 0.055 |
| slow | 3 | 0/252 | 0.29 | 189 | 399 | 969 | 54.9 | 0.057 |
| slow | 4 | 15/252 | -0.08 | 175 | 326 | 968 | 57.3 | 0.059 |
| slow | 5 | 30/252 | -0.48 | 176 | 290 | 966 | 60.6 | 0.063 |
| slow | 7.5 | 61/252 | -1.78 | 166 | 219 | 963 | 66.5 | 0.069 |

- maximum full rate at typ: 3 Gbit/s
- maximum full rate at slow: 3 Gbit/s
