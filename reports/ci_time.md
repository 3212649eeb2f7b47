# CI time on two cores

`taskset -c 0,1 bash .ci/run` on a fresh clone (its own venv from PyPI, empty build/):

| commit | what it ran | tests | wall |
|---|---|---|---|
| 8190cba | foundation + logic slices | 136 passed | 356 s |
| c518464 | + cml_dff, set-up/hold, divide-by-2 | 156 passed | 591 s (incl. venv) |
| 82f0dba | + tail mirror, cmos2cml, cml2cmos, term50, decap, filler, DC tests, planted faults | 225 passed | 697 s |
| 2b476b3 | + the kit's buf_1/mux2_1/dfrbp_1 on the same benches | 230 passed | 906 s |
| 75f8ae2 | + make plots | 231 passed | 947 s (incl. venv) |
| 5b660cb | + level-shifting buffers, the demonstrator, kit-cell edges, the ORFS block with kit DRC/LVS, XOR against the kit, arc re-simulation | 309 passed | 44 min 16 s (incl. venv) |
| e272dff | + Phase 2 interconnect (make link), ground-current ripple, every logic slice against its kit cell | 317 passed | 46 min 19 s (incl. venv; make test 2779 s, of it pytest 377 s) |
| 2e58fe8 | + Liberty tables over three loads (three times the characterization benches), pins kept off the row edges, every slice stacked over itself in the array | 321 passed | 46 min 39 s (incl. venv; make test 2800 s, of it pytest 329 s) |
| d6742fd | + the row-edge keep-out as a frame rule, the Liberty load index from library.LOAD_STEPS | 323 passed | 39 min 59 s (incl. venv; make test 2399 s, of it pytest 281 s; user time 75 min) |
| 3ebadc9 | + every Liberty load point from a bench that worked (no new bench) | 327 passed | 25 min 1 s (incl. venv; make test 1501 s, of it pytest 231 s; user time 47 min) |
| ada30a3 | + one constraint spec and one target list (issue 14): every bench on its corner's own extraction style (three Magic extractions a cell), the block timed at three corners, the CI-contract tests | 381 passed | 23 min 11 s (incl. venv and the Debian package check; make test 1389 s, of it pytest 204 s) |
| c96c9cb | + review mends: limits tied to their reasons, one-step damage of the spec, RC factors against an extraction, the block's timing gate at its limit | 393 passed | 30 min 38 s (incl. venv; make test 1836 s, of it pytest 188 s; the same benches as ada30a3: the host was slower) |
| 8ec6dc0 | + one record per cell (issue 15): the registry, topologies, flow.py split, cml_buf_x4 through the whole flow (a thirteenth logic cell: its char, sweep, Liberty and kit benches), the block's netlist from the records, every slice padded a site | 433 passed | 38 min 26 s (incl. venv; make test 2303 s, of it pytest 337 s; user time 73 min) |
| 5c91171 | + the generators take their name and pins from the record (no new bench) | 433 passed | 36 min 32 s (incl. venv; make test 2189 s, of it pytest 255 s; user time 68 min) |
| f23fbc6 | + review mends: checks with their damaged cases (CDL ports, make's cell lists, module size and circles, Liberty corner names, the clock off data pins, the padding's reason from the kit), the tap's Verilog | 438 passed | 32 min 49 s (incl. venv; make test 1965 s, of it pytest 316 s; user time 62 min) |
| ddb48b9 | + every arc on its own (issue 16): single-edge arc benches (4 x 4 table points a cell, three corners), set-up/hold per data edge over 3 x 3 transitions with pulse widths, PRBS char at the bench load only, resim of each cell's slowest arc, OpenSTA chain tests, the frame's NWell across the top VDD rail | 498 passed | 29 min 43 s (incl. venv; make test 1781 s, of it pytest 227 s; user time 56 min) |
| 57c9080 | + review mends: thresholds from the spec, one bias writer and one table lookup, the wire's capacitance from the kit, gates tested just past their limits (test_52 and more; no new bench) | 527 passed | 28 min 33 s (incl. venv; make test 1711 s, of it pytest 223 s; user time 54 min) |

The run is CPU bound on two cores (user time 75-86 min in 40-47 min wall): the three corners'
rate sweeps, the set-up/hold grids and the kit's DRC on every cell, array and the block take most
of it. The same work took 75 min of CPU on d6742fd and 47 min on 3ebadc9, which adds no bench: the
host's speed varies that much between runs, so plan on the slower figure (40 min, 20 minutes
under the user's 60). A clean clone of d6742fd on eight cores took 15 min 40 s (323 passed).
