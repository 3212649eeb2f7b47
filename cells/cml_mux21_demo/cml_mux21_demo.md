# cml_mux21_demo

Slice 163.20 x 11.34 um (1850.69 um2). Views beside this file: cml_mux21_demo.cdl (hand), cml_mux21_demo.lef, cml_mux21_demo.v.

The 2:1 MUX datapath demonstrator: one row of library slices abutted with no routing channel, joined over the slices on Metal3 (cells/row.py): tap, the bias (cml_tail_mirror), the clock buffer (cml_buf_ls1 + cml_buf_ls2: the clock down to the select level), two input buffers (cml_buf_x1), the selector (cml_sel2), the output driver (cml_buf_x2), tap. Z = CLK ? D1 : D0: two half-rate streams in, one full-rate stream out (its test: demo_bench.py).

## Measured (extracted row, two independent half-rate PRBS7 streams, 20 fF per output rail)

A full rate passes with zero bit errors and an eye above 25% of the one-zero distance; the maximum is the highest rate below which every swept rate passes. IDD is the whole row's (bias slice included; the reference current comes from the bench).

| corner | full rate Gbit/s | errors | eye | settled swing mV | CLK to Z ps | IDD mean uA | IDD p-p uA | IDD p-p/mean |
|---|---|---|---|---|---|---|---|---|
| typ | 2.5 | 0/252 | 0.65 | 221 | 393 | 1074 | 71.2 | 0.066 |
| typ | 3 | 0/252 | 0.49 | 215 | 369 | 1072 | 73.4 | 0.068 |
| typ | 4 | 0/252 | 0.17 | 205 | 328 | 1069 | 75.5 | 0.071 |
| typ | 5 | 21/252 | -0.16 | 198 | 270 | 1067 | 77.3 | 0.072 |
| typ | 7.5 | 53/252 | -1.25 | 191 | 205 | 1063 | 86.6 | 0.081 |
| slow | 2.5 | 0/252 | 0.52 | 194 | 416 | 971 | 53.1 | 0.055 |
| slow | 3 | 0/252 | 0.35 | 189 | 388 | 970 | 54.1 | 0.056 |
| slow | 4 | 4/252 | 0.02 | 179 | 324 | 968 | 56.4 | 0.058 |
| slow | 5 | 28/252 | -0.36 | 177 | 280 | 966 | 59.5 | 0.062 |
| slow | 7.5 | 58/252 | -1.57 | 169 | 212 | 964 | 65.7 | 0.068 |

- maximum full rate at typ: 3 Gbit/s
- maximum full rate at slow: 3 Gbit/s
