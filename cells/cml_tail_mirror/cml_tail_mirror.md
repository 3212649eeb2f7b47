# cml_tail_mirror

Slice 36.48 x 11.34 um (413.68 um2). Views beside this file: cml_tail_mirror.cdl (hand), cml_tail_mirror.lef, cml_tail_mirror.v.

The library's tail bias: a reference current into IREF through a diode of the tails' own density (20 x 1.5/0.2 um per 150 uA); its gate node reaches the Metal3 bias track through a 5 kohm rppd filter, held by a 15/1 um MOS capacitor. One per row of slices; every slice's tail takes its gate from the track.

## Stated DC test (bias_bench.py: extracted mirror driving an extracted cml_buf_x1)

Pass: V(VBIAS) within 5 mV of V(IREF) and the buffer's tail current between 0.90 and 1.25 x the reference.

| corner | I_ref uA | V(IREF) V | V(VBIAS) V | tail uA | tail / ref | pass |
|---|---|---|---|---|---|---|
| typ | 150 | 0.4383 | 0.4383 | 161.7 | 1.078 | yes |
| slow | 150 | 0.4337 | 0.4337 | 147.1 | 0.980 | yes |
| fast | 150 | 0.4215 | 0.4215 | 179.8 | 1.199 | yes |
