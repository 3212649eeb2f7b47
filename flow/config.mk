# zr_block: every row slice of the library beside the kit's cells, through OpenROAD-flow-scripts'
# ihp-sg13g2 platform. Run by `make block` (zeroripple.block), which sets WORK_HOME under
# build/block and writes build/block/masters.cdl; nothing of the run is committed.
export DESIGN_NAME     = zr_block
export DESIGN_NICKNAME = zr_block
export PLATFORM        = ihp-sg13g2

export ZR_FLOW = $(DESIGN_DIR)
export ZR_ROOT = $(abspath $(DESIGN_DIR)/..)

export VERILOG_FILES = $(ZR_FLOW)/zr_block.v
# generated from flow/constraints.toml (make views); so are flow/corners.tcl and the Liberty headers
export SDC_FILE = $(ZR_FLOW)/constraint.sdc

# The slices: lib/zeroripple.lef (CLASS CORE on the kit's CoreSite, three rows tall), the GDS
# that `make gds` builds from source, and the library's own Liberty at the kit's corners.
# the library's row slices (its records, src/zeroripple/library.py): `python -m zeroripple list lef`,
# once (zeroripple.block passes the same list in the environment, so ORFS's many sub-makes do
# not run it again)
ifndef ZR_CELLS
export ZR_CELLS := $(shell PYTHONPATH=$(ZR_ROOT)/src $(ZR_ROOT)/.venv/bin/python -m zeroripple list lef)
endif
export ADDITIONAL_LEFS      = $(ZR_ROOT)/lib/zeroripple.lef
export ADDITIONAL_GDS       = $(foreach c,$(ZR_CELLS),$(ZR_ROOT)/build/$(c)/$(c).gds)
export ADDITIONAL_TYP_LIBS  = $(ZR_ROOT)/lib/zeroripple_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ZR_ROOT)/lib/zeroripple_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(ZR_ROOT)/lib/zeroripple_fast_1p32V_m40C.lib
# write_cdl needs every master's subckt: the kit's CDL and the slices' hand CDL (block.py)
export CDL_FILE = $(ZR_ROOT)/build/block/masters.cdl

# fill cells only (the kit's decap cells break M1.b in the kit's DRC)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the only seed of the flow (detailed routing): flow/constraints.toml's [seeds] openroad
export OR_SEED = 1

# hold repaired at typ to this margin, so that the slow corner's derated hold holds too:
# flow/constraints.toml's [flow] hold_slack_margin
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# CML nets dont_touch: stored in the ODB, set before floorplan's buffer removal and repair
export PRE_FLOORPLAN_TCL = $(ZR_FLOW)/scripts/cml_dont_touch.tcl
# placement padding is not in the ODB: every stage that legalises sets it
export PRE_GLOBAL_PLACE_TCL         = $(ZR_FLOW)/scripts/cml_padding.tcl
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(ZR_FLOW)/scripts/cml_padding.tcl
export PRE_DETAIL_PLACE_TCL         = $(ZR_FLOW)/scripts/cml_padding.tcl
export PRE_CTS_TCL                  = $(ZR_FLOW)/scripts/cml_padding.tcl
export PRE_GLOBAL_ROUTE_TCL         = $(ZR_FLOW)/scripts/cml_padding.tcl

# CTS on the CMOS clock net only: it would otherwise follow the clock through cmos2cml into
# the CML clock rails and stop on their dont_touch
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk

# the power vias pdngen drops on the slices (their Metal2 pads would short the slices' Metal2
# pin columns): removed once placement is final
export PRE_DETAIL_ROUTE_TCL = $(ZR_FLOW)/scripts/strip_pdn_vias.tcl

# a gate beside the flow's own power-grid check (6_report): every instance's supply pin on VDD/VSS
export POST_FINAL_REPORT_TCL = $(ZR_FLOW)/scripts/check_pg_pins.tcl
