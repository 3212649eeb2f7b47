# zeroripple-cml-slices

MOS current-mode logic (MCML) slices for IHP SG13G2, ported from the series-gated
source-coupled logic of the 80-Gbit/s 2:1 selector MUX paper: pitch-matched slices whose supply
current barely moves, for clocked logic a few hundred microns from a sensitive analog front end.

The reference papers (not in this repository):
- *An 80-Gbit/s multiplexer IC using InAlAs/InGaAs/InP HEMTs* (the series-gated selector, its
  20-um FETs, 130-ohm loads, source followers with capacitive peaking, and the double-railed
  TopMetal-over-ground interconnect this library ports);
- *Extreme-broadband Analog ICs Based on InP HBT Technology toward Multi-Tbit/s Optical
  Communications* (the HBT side, compared only).

## Two commands on a fresh machine

```sh
make lib     # builds the library: pinned venv, every cell from source, DRC/LVS, extraction, tables and views
make test    # rebuilds and runs every check (CI runs exactly this through .ci/run)
```

Both install what they need themselves (a Python 3.11 venv in `.venv` with pinned PyPI
packages listed in `requirements.txt`); `.ci/run` also installs the Debian packages the run
calls (apt-get, where missing), checks `$PYTHON_EXE`'s imports and runs `make test` with an empty
HOME. `make help` lists every target with one line. Tools expected on the machine (the `chip`
image has them): klayout, magic, netgen, ngspice, iverilog/vvp, sta, openroad, yosys;
OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`); the kit in
`$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`; the kit's name comes from `flow/constraints.toml`,
`ZR_KIT` overrides it); `$PYTHON_EXE` (default `/opt/eda/bin/python`, with klayout, pandas,
docopt and yaml) runs the kit's `run_drc.py` and `run_lvs.py`. A missing one stops `make` with one
line naming the fix, before anything is written.

### Tools the library was built and tested with

| tool | version |
|---|---|
| IHP SG13G2 | 0.3.0 (the open PDK under `$PDK_ROOT`) |
| KLayout | 0.30.8 (the `klayout` Python module 0.30.12, pinned) |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| ngspice | 45 |
| OpenROAD | 26Q2 (OpenROAD-flow-scripts in `$FLOW_HOME`) |
| OpenSTA | 3.1.0 |
| Yosys | 0.69 |
| Icarus Verilog | 13.0 |
| Python | 3.11.7 (the venv), `$PYTHON_EXE` 3.11 for the kit's decks |
| GNU Make | 4.4.1 |

## One spec, one list of targets

- `flow/constraints.toml` is the one written spec of the corners and the test block's
  constraints: each corner's MOS and resistor model sections, VDD, temperature and the parasitics
  it pairs with (the Magic extraction style of the benches: `ngspice()`, `ngspice(hrhc)`,
  `ngspice(lrlc)`; for the block the platform's OpenRCX rules scaled by the kit's own corner
  factors), the clock, I/O delays, input transition, output load, uncertainty, the derates per
  corner, the Liberty limits and the seeds. `flow/constraint.sdc`, `flow/corners.tcl` and the
  Liberty headers are generated from it (`make views`); `flow/config.mk` is checked against it
  (test_05).
- `flow/targets.toml` is the one list of figures the library must reach: the user's pass marks
  and the library's own targets. Every build compares each row with its measured result; the rows
  not met are `reports/unmet.md`, `make unmet` prints them, CI prints them as its last lines, and
  `make release` (version bump and tag) refuses while any is there.

Other targets: `make gds` (build/<cell>/<cell>.gds), `make drc`, `make lvs`, `make pex`,
`make char` (PRBS7 tables at typ, slow and fast: swing, tail current, IDD ripple, bits, eye), `make arcs` (every arc on its own: the single-edge benches the Liberty's 2-D tables, pin capacitances and internal power come from, every corner), `make sweep` (maximum PRBS7 rate, every corner), `make timing` (set-up,
hold and the dff's divide-by-2 toggle rate), `make dc` (stated DC tests of the bias, termination,
decap and the cml2cmos transient), `make kit` (the kit's buf_1, mux2_1 and dfrbp_1 extracted
from the kit's GDS and run on the slices' benches; IDD ripple, delay, area and power beside the kit
cell's own Liberty: reports/idd_vs_kit.md), `make plots` (eye and
IDD(t) of each slice beside its kit cell, PNG in build/plots/), `make corners`
(char, sweep, timing and the kit comparison at typ, slow and fast), `make demo` (the 2:1 MUX
demonstrator, extracted, two half-rate PRBS7 streams at typ and slow: reports/demonstrator.md),
`make block` (flow/zr_block.v, every row slice beside the kit's cells, through
OpenROAD-flow-scripts' ihp-sg13g2 platform in `$FLOW_HOME`, then the kit's DRC and LVS on its
merged GDS, then timed at every corner with its own parasitics and derates: reports/block.md), `make array` (the abutment array, and every slice between the
kit's own cells), `make resim` (one arc a cell against the committed Liberty), `make link`
(Phase 2: the TopMetal2 pair with and without its Metal1 ground strip: the one-tenth wavelength
recomputed from the kit's stack, DRC, Magic extraction, RC ladders, a slice driving a slice
500 um away: reports/interconnect.md), `make views`, `make unmet` (the target rows not met),
`make release` (refused while one is). All run cells in parallel under `make -j`; every stage
prints its elapsed time when it ends.

## Cells

| cell | what | views |
|---|---|---|
| cml_buf_x1 | differential pair over a tail, rppd loads | cdl, lef, v, md |
| cml_buf_x2 | twice the current and devices, half the load: twice the drive at the same swing | cdl, lef, v, md |
| cml_buf_x4 | four times the current and devices, a quarter of the load (one 1 um wide rppd segment): four times the drive at the same swing, benched at 40 fF | cdl, lef, v, md |
| cml_buf_ls1 | level-shifting buffer, first stage: loads hang from VLS, one shift resistor below VDD; data level in, half the select level shift out | cdl, lef, v, md |
| cml_buf_ls2 | second stage: half-way level in, the select (lower) level out; drives S/B/CLK of the series-gated cells | cdl, lef, v, md |
| cml_and2 | series-gated AND: A pair on the B_P branch of the B pair | cdl, lef, v, md |
| cml_xor2 | series-gated XOR: two crossed A pairs over the B pair | cdl, lef, v, md |
| cml_sel2 | series-gated 2:1 selector core (D0/D1 pairs over the select pair over the tail) | cdl, lef, v, md |
| cml_latch | D latch: track pair and cross-coupled hold pair over the clock pair | cdl, lef, v, md |
| cml_dff | master-slave D flip-flop: two cml_latch slices abutted, joined on Metal3 | cdl, lef, v, md |
| cml_sf | differential source follower with current sources from the bias track | cdl, lef, v, md |
| cml_sf_cp | cml_sf with a MOS peaking capacitor across each follower's gate and source | cdl, lef, v, md |
| cmos2cml | CMOS in (0 V / VDD from a kit cell) against a reference branch's VREF: a CML pair out | cdl, lef, v, md |
| cml2cmos | CML to CMOS: pair over a tail with a PMOS mirror load, two inverters; drives kit cells | cdl, lef, v, md |
| cml_tap | tap/end slice: substrate and n-well ties on the rails | cdl, lef, v, md |
| cml_tail_mirror | the bias: reference current into IREF, a diode of the tails' density, an rppd/MOS-C filter onto the bias track | cdl, lef, v, md |
| cml_bias_replica | the bias from a replica half-circuit: swing held across corners (spread 6.6 mV vs 18.3 mV with the mirror) | cdl, lef, v, md |
| cml_term50 | 50-ohm rppd termination to VDD per rail | cdl, lef, v, md |
| cml_decap | supply decoupling: NMOS capacitors between VDD and VSS | cdl, lef, md |
| cml_filler | rails and bias track only | cdl, lef, md |
| cml_mux21_demo | the 2:1 MUX demonstrator: tap, bias, clock buffer (ls1+ls2), two input buffers, cml_sel2, cml_buf_x2 driver, tap, abutted in one row with no routing channel (joins over the slices on Metal3); CLASS BLOCK LEF | cdl, lef, v, md |

Measured figures (Magic-extracted, ngspice, PRBS7) are in each cell's `.md` and in
`reports/characterization.csv`; supply and headroom per cell in `reports/headroom.md`. All current-mode cells take their tail bias from the Metal3
bias track (`VBIAS`); the lower-level inputs of the series-gated cells (S, B) sit 255 mV below
the upper-level ones (docs/slice.md).

Each cell's folder `cells/<cell>/` holds its whole story: the hand CDL, LEF (the cell's exact
abstract, CLASS BLOCK), Verilog with a specify block, and the measured table. `lib/` holds the
library LEF for place and route (`zeroripple.lef`: the row slices as CLASS CORE cells three
CoreSite rows tall, the bias port at the west end of its track, coarse obstructions) and the
Liberty files at typ, slow and fast (every row slice, `dont_use`: slices are placed by name; every arc, rail and edge measured on its own as NLDM tables over input transition x output load, set-up and hold per data edge over clock x data transition, every input pin's own capacitance, clock pins with their minimum pulse widths, internal power per arc; thresholds are percentages of each net's own swing: docs/liberty.md, docs/setup_hold.md); `reports/characterization.csv` one row per cell and corner (delay and transition per arc kind, data, select and clock, and per output edge; set-up and hold per data edge). The frame, supply and
series-gating decisions are in `docs/slice.md`.

## The flow (one module per stage, `src/zeroripple/`)

A cell is declared once: its record in `library.py` (`record.py`: name, kind, topology, spec,
generator, nearest kit cell, table rate, bench load, what it is, its stated test) is the
registry every stage takes its cells from; `topology.py` holds what the cells of one circuit
share (pins with direction, level and pair, function and model, arcs with sense and clock,
devices, switched states). The Makefile and `flow/config.mk` take their cell lists from
`python -m zeroripple list`. How to add a cell, a drive, a corner or a view: `docs/adding.md`.

spec (`spec.py`, `library.py`; the corners and the block's constraints: `constraints.py` from
`flow/constraints.toml`; the targets: `targets.py` from `flow/targets.toml`) -> sizing (`sizing.py`)
-> layout (`generators/`, `frame.py`, `layout.py`, PDKMaster) + hand CDL (`cells/<cell>/<cell>.cdl`)
-> GDS (`gds.py`, klayout.db only for the resistor marking layers PDKMaster cannot draw) -> kit
DRC/LVS (`drc.py`, `lvs.py`) -> Magic extraction, flat, with substrate and coupling capacitance,
once per corner in the style the spec pairs with it (`extract.py`) -> benches (`prbs.py`,
`bench.py`, `*_bench.py`, `kitcells.py`; the single-edge arc benches: `edge_plan.py` for the input
steps, `arcs.py`), one ngspice process per corner (`ngspice.py`),
measurements (`measure.py`, `arcs.py`, `timing.py` for set-up/hold/pulse width/toggle) -> results read back
(`results.py`) -> tables (`tables.py`), views (`views.py`: LEF, Verilog; `liberty.py`), reports (`reports.py`), the Verilog
models run in Icarus (`vmodel.py`) -> the block (`block.py`, `flow/`); Phase 2: `itf_stack.py`
(the kit's ITF), `field2d.py`, `generators/link.py`, `interconnect.py`. `stages.py` holds the
stages, `cli.py` the command line the Makefile calls (`python -m zeroripple STAGE`).

Tests are numbered by level: 00 frame/spec, 02 a kit that is not there, 03 the target list and
the release, 04 CI's own contract, 05 the constraint spec, 10 DRC (cells, arrays), 12 no slice equals a kit
cell (KLayout XOR of Activ, GatPoly, Metal1 against every cell of the kit's GDS, every
orientation), 20 LVS, 30 sizing, 40 schematic benches,
50 extracted benches, 52 the arc benches' gates, 55 timing, 58 one arc a cell re-simulated against the committed
Liberty (`make resim`), 60 views, 61 the Liberty in OpenSTA, 65 the demonstrator, 67 the block, 69 Phase 2's interconnect, 70 support slices, 75 bias, 80 cml2cmos, 90 the
kit comparison. Test inputs the project writes (PRBS7 streams) are in
`tests/cases/`; files taken from elsewhere would go in `tests/fixtures/`.

## Packages

All named packages are served by PyPI at the pinned versions (c4m-pdk-ihpsg13g2 0.1.3,
c4m-flexcell 0.4.7, PDKMaster 0.12.1, pdkmaster-io-klayout 0.1.8, klayout 0.30.12,
matplotlib 3.11.2 for `make plots`, numpy 2.4.6 and scipy 1.17.1 for the measurements and the
2-D field solution of Phase 2).

## What CI checks (`make test`, through `.ci/run`)

Every landing rebuilds every cell from source in a clean clone and checks:

| check | where | the damaged copy that must fail it |
|---|---|---|
| the kit's DRC (run_drc.py --no_density, maximal deck) is zero on every cell, the abutment array (every slice beside itself, its mirror and every other slice, and over itself across both shared rails) and every slice between the kit's own cells | test_10 | a Metal1 space 20 nm below the rule; a slice's pin columns run to 60 nm from its VSS edge (clean alone, caught stacked); a slice moved 0.34 um towards its edge beside kit cells; a filler a site too narrow between kit cells |
| no slice equals a kit cell (XOR of Activ, GatPoly, Metal1, every orientation) | test_12 | the kit's sg13g2_inv_1 renamed, plain and mirrored |
| the kit's LVS (deep) matches the hand CDL, pins paired by name, every sub-circuit | test_20 | the only contact of a node removed (the tail strap's); sel2's D0/D1 swapped; the latch's D and CLK swapped; the dff's master-to-slave net cut; a wrong device width in the CDL |
| extracted (Magic) netlists match their Verilog model and reach their stated swing at typ and slow | test_50 | the same swaps and cut, simulated |
| one arc a cell, re-simulated with a PRBS7 stimulus and a measurement of its own (edges tagged by the input that moved and each rail's direction), rise and fall each within 10 % of the committed Liberty | test_58 | the arc's cell_rise, then its cell_fall, halved and doubled, and 10.5 % off either way (9.5 % passes); rise and fall swapped where they differ; one edge fewer than MIN_EDGES |
| the committed LEF, Liberty, Verilog and tables equal the regenerated ones byte for byte; LEF pins lie on the GDS pin shapes; every arc a 2-D table over the spec's indices, its delays growing with load; no rise/fall pair equal (each measured); sel2's select arcs slower than its data arcs; every input pin (clocks and VBIAS too) with its own capacitance, clock pins with `clock : true` and minimum pulse widths; the transition index covers the outputs, the load index reaches four of the largest input pin plus wire; the Verilog specify carries each arc's rise and fall | test_60 | a Liberty table halved; a LEF pin moved off its shape; a load row read backwards; a cell_fall copied from cell_rise; the index top one step under the largest output transition; a wire one step past the reach; a cell characterised off the spec's index |
| OpenSTA reads every corner's Liberty with zero warnings; one STA path shows the numbers chain (each stage's input transition is the previous stage's output transition, each delay the table's value), CML to CML, through the level shifters into sel2's select, and across the kit boundary (kit buffer into cmos2cml, cml2cmos into a kit buffer) | test_61 | a table scaled on the chain; a pin capacitance changed; a line OpenSTA warns about |
| the bench of an arc stops on an output that has not switched, has not settled, moves against the cell's function or moves where it holds; the plan times every arc both ways | test_52, test_60 | cml_sel2 with its D0/D1 labels swapped; a step 1 % under MOVE_MIN and a residual 1 % over SETTLED (each beside the case 1 % inside); the plan's expected output flipped; a moving step marked as holding; a window cut to its ramp |
| the demonstrator's bits, eye and rate; the block's DRC, LVS, power check, untouched CML nets | test_65, test_67 | a join of the demonstrator cut; block labels swapped; a supply pin opened; a CML net's dont_touch cleared |
| Phase 2: the pair's DRC, its ladders built from its extraction, a slice driving a slice through it | test_69 | the pair's rails closer than TopMetal2's space |
| the committed SDC, corners.tcl, config.mk and every Liberty header and output-pin limit keep flow/constraints.toml; each corner simulates its own extraction style; Magic is seeded and repeats | test_05 | the period, an I/O delay, a derate, a limit, two corners' RC sources swapped, two corners' Liberty files swapped, the seed, an unknown extraction style |
| the block timed at every corner with its own RC and derates: setup and hold slack >= 0 | test_67 | (the sign-off's figures; its limit violations are rows of the target list) |
| the target list is this build's, each comparison at its limit, a release refused while a row is not met | test_03 | a row one step past its measured value on each side; a release with a row not met |
| a kit that is not there (`nokit`) stops the kit lookup, `make tools` and `make gds` with one line, writing nothing; no wall-clock limit or open loop; `make help` and the usage list everything | test_02, test_04 | PDK_ROOT or ZR_KIT pointed at `nokit` |

The time of a 2-core run (`taskset -c 0,1 bash .ci/run` on a fresh clone) is in reports/ci_time.md.
