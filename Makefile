# ARITS build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := arits_ptat arits_opamp arits_startup arits_bias arits_vbe arits_ramp arits_comp arits_latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists rtl synth test unit signoff conversion clean

all: netlists rtl synth

# Leaf cells from xschem
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem "$(HOME)/.xschem"
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o ../build/xschem $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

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

signoff: all
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $${status:-0}

test: all unit signoff
