# The Liberty files: what each entry is, and how it was measured

`lib/zeroripple_<corner>_<VDD>V_<T>C.lib` (typ 1.20 V 25 C, slow 1.08 V 125 C, fast 1.32 V -40 C),
written by `make views` (`src/zeroripple/liberty.py`) from three benches on the extracted
netlists (Magic, each corner in the extraction style `flow/constraints.toml` pairs with it):

| entry | bench | module |
|---|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition, internal_power, pin capacitances, cell_leakage_power | single-edge arc bench | `arcs.py` (`make arcs`) |
| setup_*, hold_* (rise_constraint, fall_constraint), min_pulse_width_high/low | set-up/hold benches | `timing.py` (`make timing`, docs/setup_hold.md) |
| max_transition, max_capacitance, the indices, default limits | the written spec | `flow/constraints.toml` [liberty] |

The PRBS7 benches (`make char`) give the cells' pages their swing, tail current, IDD ripple, bits
and eye; no Liberty number comes from them.

## Thresholds: percentages of each net's own swing

The header says `input_threshold_pct_* : 50`, `output_threshold_pct_* : 50`,
`slew_lower_threshold_pct_* : 20`, `slew_upper_threshold_pct_* : 80`, and its comment says
`thresholds percent_of_each_net_own_swing`. The three percentages are written once, in
flow/constraints.toml [liberty] (`delay_threshold_pct`, `slew_lower_threshold_pct`,
`slew_upper_threshold_pct`); the header, the arc benches, the set-up/hold benches and the
re-simulation take them from there (`constraints.thresholds`, `constraints.ramp`), and test_05
checks the header against them. Every number is measured so:

- **delay**: from the moment the input rail crosses the middle of its own two levels to the
  moment the output rail crosses the middle of its own two levels (the level it held before the
  edge and the level it settles at after it);
- **transition**: the time between 20 % and 80 % of the output rail's own swing;
- **input transition** (index_1): the input ramp's 20-80 % time of its own swing (the benches
  drive linear ramps: 0-100 % is the transition / 0.6).

Why not percentages of VDD: the library's nets do not share levels. A data-level rail swings
VDD .. VDD - 250 mV, a select-level rail 255 mV lower, a level shifter's output in between, a
source follower's output a Vgs lower with a gain under one, a CMOS pin 0 .. VDD. No single
percentage of VDD is the middle of all of them, and 50 % of VDD is crossed by none of the CML
rails. As fractions of each net's own swing, one convention fits every pin, and it is the one a
static timer applies: OpenSTA's delay calculator models a driver's waveform normalised to its
own swing (the thresholds are fractions of it), and adds a cell's delay to the arrival at its
input pin. Because a driver's output pin and its load's input pin are the same net with the same
two levels, the output's 50 % crossing *is* the next input's 50 % crossing, and its 20-80 % time
is the next cell's input transition: the numbers chain without conversion (test_61 shows it on
OpenSTA). On a CMOS pin the own swing is 0 .. VDD, so the same percentages are the kit's own
(sg13g2_stdcell: 50 %, 20/80 %): cmos2cml's A and cml2cmos's Z chain with kit cells too.

## Every arc on its own

Each rail of a pair is its own pin (A_P, A_N, Z_P, Z_N). For every (input pin, output pin) there
is one timing group, and its four tables come from edges of that arc alone:

- the arc bench (`arcs.py`) holds one instance of the cell for every point of the table (input
  transition x output load: 4 x 4 instances, each with its own bias slice, supply sense, sources
  and load capacitors) in one netlist; every instance takes the same sequence of input steps
  (`edge_plan.py`), each step moving ONE input while the others hold, followed by a settle
  window (the output's time constant on the heaviest load, six times; an output still moving in
  the last fifth of its window by more than 1 % of its step makes the bench run again with
  windows twice as long, twice at most, then stop with the error);
- `cell_rise` is from the step in which that output rail rose, `cell_fall` from the step in
  which it fell: two measurements, never one copied (test_60 fails any timing group whose rise
  and fall tables are equal);
- an input that moves the output one way under some values of the other inputs and the other way
  under others (cml_sel2's S: positive when D1 = 1 and D0 = 0, negative in the opposite case;
  cml_xor2's A and B) has one unate timing group per condition, with `when` and `sdf_cond`, and a
  `non_unate` group whose tables are the larger of the two entry by entry (as the kit writes its
  own mux2);
- an input whose arc does not depend on the other inputs' values (cml_sel2's D0 while S = 0) is
  timed under one such vector;
- the clock arcs of the latch and the flip-flop are `rising_edge` from CLK_P (`falling_edge` from
  CLK_N, the same event), timed from the clock edge that moves Q, Q rising and Q falling from two
  edges; the latch also has its transparent D -> Q arc (`combinational`, measured while CLK is
  high). Before each timed clock rise the clock is low for half a table period and D moved a
  quarter period before it, as a running clock leaves the cell (`edge_plan.py`): after a long
  idle phase the off branches' inner nodes sit elsewhere and clock-to-Q came out 5-10 % slower
  than the same cell shows in a PRBS7 stream.

Timing each rail on its own is what makes the tables true for STA, which knows no pair: where the
two rails of a differential net switch at different times (cmos2cml's Z_N crosses its middle
~75 ps after Z_P at typ, its input a CMOS edge against a reference near VDD), a path that
launches on one rail and captures on the other sees that skew. STA then takes the early rail for
a hold launch and the late one for the capture: pessimistic, never optimistic.

The index: `transition_index` (ns) of the spec for every table, from a strong driver's 20 ps to
past `max_transition`, so that every output transition the tables give for an input within the
limit lies inside it (test_60); the load index is the cell's bench load times
`load_index_of_bench_load`, whose top reaches `fanout_reach` (4) times the library's largest input
pin (cml_buf_x4's A, 110 fF) plus `wire_allowance_um` (100 um) of minimum-width Metal2, whose
capacitance the kit's Magic deck gives (73 aF/um to the substrate; test_60). `max_capacitance` is the top of the cell's load
index (no extrapolation above it), `max_transition` the spec's limit: where a table entry lies
past it, STA reports the violation.

## Pin capacitance

From the pin's own charge: in the arc bench, the charge the input rail's source delivers over
each window in which that input (and no other) moved, over the rail's own voltage step; rising
and falling windows give `rise_capacitance` and `fall_capacitance`, the largest over the table's
instances (`capacitance` is the larger of the two). The clock pins are timed the same way (the
clock alone moving). VBIAS: one more instance with every input held and its bias stepped by
10 mV through a series source from its bias slice, the charge over the pin's own step.

## internal_power and leakage

`internal_power` per arc (and condition): VDD times the supply charge of the step above the
static current (the mean of the settled currents before and after it), over the step's window,
indexed like the delays. A CML stage draws its tail current whatever it does, so this is the
small remainder (tens of aJ to a few fJ, negative where a slow input ramp leaves the tail
starved for a while); one event moves both rails of a pair, so each rail's group carries half of
it. `cell_leakage_power` is the static power: VDD times the mean settled supply current over the
arc bench's steps and instances (for a CML cell, its whole power: ~160 uW for a 150 uA slice at
typ).

## The numbers chain in STA (tests/test_61_sta.py)

The test reads each corner's Liberty into OpenSTA alone (`read_liberty`, `get_lib_cells */*`):
not one line of what it prints may say Warning or Error, and every row slice of the library
(the records with `in_lef`) must be in it. OpenSTA ignores an attribute it does not know without
a word, so the damaged copies that must trip this scan carry lines it does warn about: a
`related_pin` naming a pin the cell does not have, a table row one value short.

Then it writes its own netlist (`zr61`, cells and pins by name, VDD/VSS/VBIAS left open) of three
chains, reads it with the corner's Liberty and the kit's Liberty of the same corner, sets one
input transition on every input port and one load on every output port (both between the first
two points of cml_buf_x1's table indices, so every lookup interpolates), and times each chain
from its input port, rising and falling (`report_checks -rise_from/-fall_from -fields {slew cap
input_pins} -digits 6`, and `report_slews` on every pin):

- a: cml_buf_x1 -> cml_buf_x1 -> cml_buf_x1;
- b: cml_buf_ls1 -> cml_buf_ls2 -> cml_sel2's S pair (D0, D1 from ports);
- c: sg13g2_buf_1 -> cmos2cml's A, cmos2cml -> cml2cmos, cml2cmos's Z -> sg13g2_buf_1.

For every stage of every reported path it holds that:

- the stage's input pin has the transition of the pin that drives it and no delay (no wire
  parasitics are loaded);
- the load STA puts on each driver is the sum of the pins on its net (our `rise_capacitance` /
  `fall_capacitance` for the edge; for a kit pin the top of its `*_capacitance_range`, which is
  what OpenSTA takes for a max path) plus the port's `set_load`;
- the stage's delay is `liberty.lookup` of the arc's `cell_rise`/`cell_fall` (the edge STA
  reports at the output) at the input pin's transition and that load; where several timing
  groups join the same two pins (cml_sel2's S: one per `when` and the non-unate one) and no
  input is held by case analysis, STA takes the worst of them, and so does the test;
- the stage's output transition is the worst `rise_transition`/`fall_transition` over every arc
  into that output pin, each at its own input pin's transition: STA keeps one slew per pin and
  edge, the worst over all its arcs, so a differential stage's output transition may come from
  the other rail's arc while its delay comes from the path's own (stage u2 below: its delay is
  A_P's arc, its transition A_N's).

Each comparison has its damaged Liberty beside it: one table of the chain's first stage
(its `cell_fall`, then its `fall_transition`) 1.5 times larger makes the delay or transition
comparison fail, and the second stage's input pin with twice its capacitance makes the load STA
reports on the first stage's output differ from the original pins' sum.

OpenSTA 3.1 on the cml_buf_x1 chain at typ (0.055 ns input transition, 0.0075 pF load; the
committed lib/zeroripple_typ_1p20V_25C.lib):

```
        Cap        Slew       Delay        Time   Description
   0.031500    0.055000    0.000000    0.000000 ^ a_p (in)
               0.055000    0.000000    0.000000 ^ u1/A_P (cml_buf_x1)
   0.031500    0.119247    0.059609    0.059609 ^ u1/Z_P (cml_buf_x1)
               0.119247    0.000000    0.059609 ^ u2/A_P (cml_buf_x1)
   0.033410    0.123162    0.067303    0.126911 v u2/Z_N (cml_buf_x1)
               0.123162    0.000000    0.126911 v u3/A_N (cml_buf_x1)
   0.007500    0.114626    0.043987    0.170898 v u3/Z_N (cml_buf_x1)

   0.031480    0.055000    0.000000    0.000000 v a_p (in)
               0.055000    0.000000    0.000000 v u1/A_P (cml_buf_x1)
   0.031480    0.099490    0.060675    0.060675 v u1/Z_P (cml_buf_x1)
               0.099490    0.000000    0.060675 v u2/A_P (cml_buf_x1)
   0.031480    0.121719    0.066067    0.126742 v u2/Z_P (cml_buf_x1)
               0.121719    0.000000    0.126742 v u3/A_P (cml_buf_x1)
   0.007500    0.114938    0.046657    0.173399 v u3/Z_P (cml_buf_x1)
```

Each Cap is the next stage's A_P (or A_N) `rise_capacitance`/`fall_capacitance` for the edge,
then the port's load; each Slew on an input pin is the one above it. The rising path crosses
from Z_P to Z_N at u2 because STA, which knows no pair, follows the worse of the two rails'
arrivals. In the falling path u2's delay 0.066067 ns is A_P's `cell_fall` at 0.099490 ns and
0.03148 pF, while its transition 0.121719 ns is A_N's `fall_transition` at A_N's own rising
transition (0.120761 ns), larger than A_P's 0.108358 ns.
