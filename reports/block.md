# The slices in a real block (zr_block)

flow/zr_block.v placed and routed by OpenROAD-flow-scripts' ihp-sg13g2 platform (flow/config.mk),
then signed off by the kit's own decks (zeroripple.block; `make block`). Nothing of the run is
committed; it is rebuilt in build/block/ by every CI run.

- library slices in the block: 20 kinds, 21 instances (every row slice of the library)
- kit cells beside them: the flops, buffer and clock of flow/zr_block.v, the clock tree and the fill
- CML nets: 32, of them joined to anything but slices or not dont_touch: 0
- slices placed on rows whose rails match their own: 21 of 21
- the flow's final power-grid check (6_report): every VDD/VSS shape connected; every instance's supply pin on VDD/VSS: yes
- the kit's run_drc.py --no_density on 6_final.gds: 0 errors 
- the kit's run_lvs.py (deep), 6_final.gds against write_cdl's netlist with the kit CDL and the hand CDL: match


## Timed at every corner (flow/constraints.toml, flow/corners.tcl, flow/scripts/signoff_sta.tcl)

The routed block, OpenRCX with the platform's rules scaled by each corner's resistance and
capacitance factors (the kit's Magic corner variants over the nominal), the corner's Liberty
files, the spec's SDC and derates. Slack in ns; the last two columns count the pins over
their Liberty max_transition and max_capacitance.

| corner | setup WNS | hold WNS | max_transition violations | max_capacitance violations |
|---|---|---|---|---|
| typ | 0.795 | 0.326 | 0 | 0 |
| slow | 0.198 | 0.232 | 0 | 0 |
| fast | 1.160 | 0.363 | 0 | 0 |

Wall times of each step are in build/block/block.json (machine-dependent; the 2-core CI run's
total is in reports/ci_time.md).

Slices used:

- cml2cmos: 1
- cml_and2: 1
- cml_bias_replica: 1
- cml_buf_ls1: 1
- cml_buf_ls2: 1
- cml_buf_x1: 1
- cml_buf_x2: 1
- cml_buf_x4: 1
- cml_decap: 1
- cml_dff: 1
- cml_filler: 1
- cml_latch: 1
- cml_sel2: 1
- cml_sf: 1
- cml_sf_cp: 1
- cml_tail_mirror: 1
- cml_tap: 1
- cml_term50: 1
- cml_xor2: 1
- cmos2cml: 2
