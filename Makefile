# zeroripple-cml-slices: one flow, one target per stage; cells run in parallel under make -j.
#   make lib    the main job: every cell from source -> DRC/LVS -> extraction -> tables and views
#   make test   the tests (CI runs exactly this)
SHELL := /bin/bash
NPROC := $(shell nproc 2>/dev/null || echo 2)
MAKEFLAGS += --no-print-directory
VENV := .venv
PY := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/src
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python
export FLOW_HOME ?= /opt/orfs/flow
# the kit's folder under PDK_ROOT: flow/constraints.toml's [kit] name (ZR_KIT overrides it)
KIT_DRAWN := $(shell awk -F'"' '/^\[kit\]/{k=1;next} /^\[/{k=0} k&&/^name/{print $$2}' flow/constraints.toml)
export ZR_KIT ?= $(KIT_DRAWN)

# the cell lists come from the library's records (src/zeroripple/library.py) through
# `python -m zeroripple list`: build/cells.mk sets CELLS (every cell), LOGIC (the characterised
# ones) and STATED (the slices extracted for their own stated test); make builds it (and the venv
# it needs) first and restarts. The goals that need no cell list do not build it.
NOLIST := help clean tools venv unmet release
ifneq ($(filter-out $(NOLIST),$(or $(MAKECMDGOALS),all)),)
include build/cells.mk
endif
# the corners of flow/constraints.toml ([corners.<name>] sections)
CORNERS := $(shell sed -n 's/^\[corners\.\(.*\)\]$$/\1/p' flow/constraints.toml)
# what a cell's GDS is built from (its record, the generators and the layout modules): a change
# to a bench or a view does not redraw the library
M := src/zeroripple
GDS_SRC := $(foreach f,library record topology frame drawing layout gds kit spec sizing,$(M)/$(f).py) \
           $(wildcard $(M)/generators/*.py)
# what the benches' results depend on besides the netlists (the bench, simulation and
# measurement modules and the stages; the views' writers are left out: a clean build, as CI
# runs, always runs every bench)
BENCH_SRC := $(foreach f,bench measure ngspice prbs timing arcs edge_plan dc_bench bias_bench kitcells demo_bench replica_bench \
               cml2cmos_bench sizing library record topology spec kit stages,$(M)/$(f).py)

build/cells.mk: $(M)/library.py $(M)/record.py $(M)/topology.py | $(VENV)/stamp
	@mkdir -p build
	$(PY) -m zeroripple list --make > $@.tmp && mv $@.tmp $@

.PHONY: all help venv lib gds drc lvs pex char arcs sweep timing dc kit demo block resim link plots corners views array \
        test unmet release clean tools
all: lib ## the main job (make lib)

help: ## this list: every target with one line
	@awk 'BEGIN{FS=":[^#]*## "} /^[a-z][a-z_]*:.*## /{printf "  make %-8s %s\n", $$1, $$2}' $(MAKEFILE_LIST)

# ---------------------------------------------------------------- set-up (pinned venv from PyPI)
# after the tools check: a machine without the kit gets one line and nothing written
$(VENV)/stamp: requirements.txt | tools
	@command -v python3.11 >/dev/null || { echo "error: python3.11 not found: install Python 3.11"; exit 2; }
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@
venv: $(VENV)/stamp ## the pinned Python 3.11 venv in .venv (requirements.txt, from PyPI)

TOOLS := klayout magic ngspice iverilog vvp sta openroad yosys
# each check stops make with one line naming the fix ($(error) in the recipe, before it runs)
tools: ## check the tools, the kit and OpenROAD-flow-scripts; one line naming the fix when one is missing
	$(foreach t,$(TOOLS),$(if $(shell command -v $(t)),,$(error '$(t)' not on PATH: install it (README, Tools))))
	$(if $(wildcard $(PDK_ROOT)/$(ZR_KIT)/libs.tech),,$(error kit $(ZR_KIT) not found at $(PDK_ROOT)/$(ZR_KIT): \
	  $(if $(filter $(KIT_DRAWN),$(ZR_KIT)),set PDK_ROOT to the folder that holds $(KIT_DRAWN),unset ZR_KIT: the library is drawn for $(KIT_DRAWN) only)))
	$(if $(wildcard $(PYTHON_EXE)),,$(error PYTHON_EXE=$(PYTHON_EXE) is not there: export PYTHON_EXE, a Python with klayout, pandas and docopt for the kit's run_drc.py))
	$(if $(wildcard $(FLOW_HOME)/Makefile),,$(error OpenROAD-flow-scripts not at FLOW_HOME=$(FLOW_HOME): set FLOW_HOME))
	@true

# ---------------------------------------------------------------- per-cell stages
define CELL_RULES
build/$(1)/$(1).gds: $(GDS_SRC) cells/$(1)/$(1).cdl | $(VENV)/stamp tools
	@echo "[gds] $(1)"; $(PY) -m zeroripple gds $(1)
build/$(1)/drc.ok: build/$(1)/$(1).gds
	@echo "[drc] $(1) ..."; $(PY) -m zeroripple drc $(1) && touch $$@
build/$(1)/lvs.ok: build/$(1)/$(1).gds $(wildcard cells/*/*.cdl)
	@echo "[lvs] $(1) ..."; $(PY) -m zeroripple lvs $(1) && touch $$@
build/$(1)/pex/$(1).pex.spice: build/$(1)/lvs.ok $(M)/extract.py
	@echo "[pex] $(1)"; $(PY) -m zeroripple pex $(1)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

gds: $(foreach c,$(CELLS),build/$(c)/$(c).gds) ## every cell's GDS from source (build/<cell>/<cell>.gds)
drc: $(foreach c,$(CELLS),build/$(c)/drc.ok) build/array/drc.ok build/kit_array/drc.ok ## the kit's DRC on every cell and both arrays
lvs: $(foreach c,$(CELLS),build/$(c)/lvs.ok) ## the kit's LVS of every cell against its hand CDL
PEX := $(foreach c,$(LOGIC) $(STATED),build/$(c)/pex/$(c).pex.spice)
pex: $(PEX) ## Magic extraction of every simulated cell, one per corner's style

build/array/drc.ok: $(foreach c,$(CELLS),build/$(c)/$(c).gds)
	@echo "[array] abutment array DRC ..."; $(PY) -m zeroripple array && touch $@
build/kit_array/drc.ok: $(foreach c,$(CELLS),build/$(c)/$(c).gds)
	@echo "[kit_array] slices beside the kit's cells, DRC ..."; $(PY) -m zeroripple kit_array && touch $@
array: build/array/drc.ok build/kit_array/drc.ok ## the abutment array and every slice between the kit's cells, DRC

# ---------------------------------------------------------------- benches (one ngspice per corner)
build/char/pex/%/done: $(PEX) $(BENCH_SRC)
	@echo "[char] $* ..."; $(PY) -m zeroripple char $* && touch $@
build/sweep/pex/%/done: build/char/pex/%/done $(PEX) $(BENCH_SRC)
	@echo "[sweep] $* ..."; $(PY) -m zeroripple sweep $* && touch $@

build/arcs/pex/%/done: $(PEX) $(BENCH_SRC) flow/constraints.toml
	@echo "[arcs] $* ..."; $(PY) -m zeroripple arcs $* && touch $@

build/timing/pex/%/done: $(PEX) $(BENCH_SRC)
	@echo "[timing] $* ..."; $(PY) -m zeroripple timing $* && touch $@

build/dc/%/done: $(PEX) $(BENCH_SRC)
	@echo "[dc] $* ..."; $(PY) -m zeroripple dc $* && touch $@

build/resim/done: $(PEX) $(BENCH_SRC) $(M)/resim.py $(wildcard lib/zeroripple_typ_*.lib)
	@echo "[resim] one arc a cell against the committed Liberty ..."; $(PY) -m zeroripple resim && touch $@
resim: build/resim/done ## one arc a cell re-simulated against the committed Liberty

# Phase 2: the TopMetal2 pair with and without its Metal1 ground strip (interconnect.py)
build/link/done: build/demo/typ/done $(foreach c,cml_buf_x1 cml_buf_x2 cml_tail_mirror,build/$(c)/pex/$(c).pex.spice) \
                 $(GDS_SRC) $(BENCH_SRC) $(M)/interconnect.py $(M)/itf_stack.py $(M)/field2d.py
	@echo "[link] the TopMetal2 pair: DRC, extraction, RC ladders, benches ..."; $(PY) -m zeroripple link && touch $@
link: build/link/done ## Phase 2: the TopMetal2 pair with and without its ground strip

build/demo/%/done: $(PEX) $(BENCH_SRC)
	@echo "[demo] $* ..."; $(PY) -m zeroripple demo $* && touch $@

build/kit/%/done: $(BENCH_SRC) | $(VENV)/stamp tools
	@echo "[kit] $* ..."; $(PY) -m zeroripple kit $* && touch $@

char: $(foreach k,$(CORNERS),build/char/pex/$(k)/done) ## PRBS7 tables of every logic cell at every corner
arcs: $(foreach k,$(CORNERS),build/arcs/pex/$(k)/done) ## every arc on its own: the Liberty's 2-D tables and pin capacitances
kit: $(foreach k,$(CORNERS),build/kit/$(k)/done) ## the kit's buf_1, mux2_1, dfrbp_1 on the slices' benches
plots: char kit ## eye and IDD(t) of each slice beside its kit cell (PNG in build/plots/)
	$(PY) -m zeroripple.plots
dc: $(foreach k,$(CORNERS),build/dc/$(k)/done) ## stated DC tests: bias, termination, decap, cml2cmos
demo: build/demo/typ/done build/demo/slow/done ## the 2:1 MUX demonstrator, extracted, at typ and slow
timing: $(foreach k,$(CORNERS),build/timing/pex/$(k)/done) ## set-up, hold and the flip-flop's divide-by-2 rate
sweep: $(foreach k,$(CORNERS),build/sweep/pex/$(k)/done) ## maximum PRBS7 rate of every logic cell
corners: char arcs sweep timing kit ## every table at every corner (typ, slow, fast)

# ---------------------------------------------------------------- the slices in a real block
# flow/zr_block.v through OpenROAD-flow-scripts ($$FLOW_HOME), the kit's DRC and LVS on its GDS
build/block/done: $(foreach c,$(CELLS),build/$(c)/$(c).gds) $(wildcard flow/* flow/scripts/*) \
                  lib/zeroripple.lef $(wildcard lib/*.lib) $(M)/block.py
	@echo "[block] ORFS + kit DRC/LVS ..."; $(PY) -m zeroripple block && touch $@
block: build/block/done ## flow/zr_block.v through ORFS, the kit's DRC/LVS, timed at every corner

# ---------------------------------------------------------------- views and tables (committed)
views: char arcs sweep timing dc kit demo drc lvs ## write the committed views, tables, reports, SDC and corners.tcl
	$(PY) -m zeroripple views

# views first (the block reads the library's LEF and Liberty), then the block, then the views
# again (reports/block.md from the block's result)
lib: ## the main job: every cell from source -> DRC/LVS -> extraction -> tables and views
	$(MAKE) -j$(NPROC) drc lvs char arcs sweep timing dc kit demo link
	$(MAKE) views
	$(MAKE) block
	$(MAKE) views
	@$(MAKE) unmet

# ---------------------------------------------------------------- tests (CI: .ci/run)
test: | $(VENV)/stamp tools ## rebuild and run every check (CI runs exactly this through .ci/run)
	$(MAKE) -j$(NPROC) drc lvs char arcs sweep timing dc kit demo block resim link
	$(PY) -m pytest -q -n $(NPROC) tests

# the one list of figures not yet met (flow/targets.toml against the build's results)
unmet: | $(VENV)/stamp ## print the target rows the build does not meet (reports/unmet.md)
	@$(PY) -m zeroripple unmet

release: | $(VENV)/stamp ## tag a release (version bump); refused while a target row is not met
	@$(PY) -m zeroripple release

clean: ## remove build/
	rm -rf build
