# CI time on two cores

`taskset -c 0,1 bash .ci/run` on a fresh clone (its own venv from PyPI, empty build/):

| commit | what it ran | tests | wall |
|---|---|---|---|
| 8190cba | foundation + logic slices | 136 passed | 356 s |
| c518464 | + cml_dff, set-up/hold, divide-by-2 | 156 passed | 591 s (incl. venv) |
| 82f0dba | + tail mirror, cmos2cml, cml2cmos, term50, decap, filler, DC tests, planted faults | 225 passed | 697 s |
| 2b476b3 | + the kit's buf_1/mux2_1/dfrbp_1 on the same benches | 230 passed | 906 s |
| 75f8ae2 | + make plots | 231 passed | 947 s (incl. venv) |
