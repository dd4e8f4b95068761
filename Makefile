# ARITS build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := arits_ptat arits_opamp arits_startup arits_bias arits_vbe arits_ramp arits_comp arits_latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
RTL := rtl/arits_ctrl.sv
RTL_MODELS := rtl/models/sky130_fd_sc_hd__dlclkp_1.sv

.PHONY: all netlists layout rtl synth test unit ctrl-tb signoff conversion crossings clean

all: netlists layout rtl synth

# Leaf cells: hand-drawn xschem schematics, netlisted
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o ../build/xschem $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Drawn cells: one Magic Tcl script each, run in build/layout, writes CELL.gds there
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := arits_comp arits_ramp arits_latch
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*"; tail -20 build/layout/$*.log; exit 1; }

clean:
	rm -rf build

# Tests: measurement code, then sign-off of every configuration
VENV := build/venv
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest numpy

unit: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

# Controller's logic bench in Icarus around the oscillator model (benches/logic.py), alone; signoff
# runs it as the logic bench. Both figures must read 0
ctrl-tb: $(RTL) $(RTL_MODELS) rtl/arits_osc_model.sv benches/logic_tb.sv benches/logic.py
	$(PYTHON) benches/logic.py --out build/logic
	@grep -q "^failures = 0$$" build/logic/figures.txt && grep -q "^unknown_outputs = 0$$" build/logic/figures.txt

# Every configuration at once, so that no core waits on one configuration's last runs; each log is
# printed whole when all have ended
SIGNOFF_LOGS := build/signoff-logs

signoff: all
	@mkdir -p $(SIGNOFF_LOGS)
	@for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config (log $(SIGNOFF_LOGS)/$$name.log)"; \
	  ( signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.rc ) & \
	done; \
	wait; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat $(SIGNOFF_LOGS)/$$name.log; \
	  test "$$(cat $(SIGNOFF_LOGS)/$$name.rc 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $${status:-0}

test: all unit signoff

# Controller: RTL for Icarus and d_cosim, synthesis to kit cells, and the conversion bench

rtl: build/rtl/arits_ctrl.vvp

build/rtl/arits_ctrl.vvp: $(RTL) $(RTL_MODELS)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s arits_ctrl -o $@ $(RTL) $(RTL_MODELS)

synth: build/synth/arits_ctrl.spice

build/synth/arits_ctrl.v: $(RTL) scripts/synth.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp LIB=$(KIT_LIB) yosys -q -l build/synth/yosys.log -c scripts/synth.tcl
	@grep -E "cells$$|dfrtp|dlclkp" build/synth/stat.txt

build/synth/arits_ctrl.spice: build/synth/arits_ctrl.v scripts/synth2spice.py
	$(PYTHON) scripts/synth2spice.py $< $(KIT_CELLS) $@

conversion: netlists layout rtl
	signoff sim signoff/arits.toml conversion --corner tt

# The osc and loop benches at all 40 crossings of the specification's ranges, and the tempmodel
# bench at the 20 cold ones (outside CI, about 20 min at 4 jobs): build/crossings/table.md, tempmodel.md
crossings: all
	$(PYTHON) scripts/crossings.py --tempmodel --out build/crossings

# The fixed temperature fit from the typical model (tempmodel bench at tt): rewrites reading/fit.txt
# and tests/cases/model/tt.params, both committed
.PHONY: fit
fit: netlists layout
	$(PYTHON) scripts/make_fit.py

# The temperature error split by block over the 20 fixed-seed samples at tt (outside CI, about 40
# minutes at 4 at once): each group's mismatch alone with the sample's own draw, and every group on
# together at samples 1 and 9 as a check against the full run, build/split/table.md. The signoff
# run's rows may fail; the split reads its run folders
.PHONY: split
SPLIT_JOBS ?= 4
split: netlists layout
	-signoff sim signoff/arits.toml tempmodel --corner tt --samples 20 -j $(SPLIT_JOBS) --out build/split/runs
	$(PYTHON) scripts/split_blocks.py --runs build/split/runs/spec/tempmodel --corner tt \
	  --out build/split --checks 1,9 -j $(SPLIT_JOBS)

# Controller through the stock OpenROAD flow (about 2.5 CPU-min): slack and violations in build/flow
.PHONY: ctrl-flow
ctrl-flow:
	$(PYTHON) benches/flow.py --out build/flow
