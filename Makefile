# Cauvo build

SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/cauvo.toml

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all build netlists rtl venv vco check test signoff pending headroom review layout clean

all: build

build: venv netlists rtl layout

# Python tools
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# Leaf netlists
netlists: $(LEAF_NETLISTS)

build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	grep -q '^\.subckt $* ' $@

# Sequencer gates as kit cells
rtl: build/rtl/cauvo_sequencer.spice

build/rtl/cauvo_sequencer.v: rtl/cauvo_sequencer.sv flow/synth.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c flow/synth.tcl

build/rtl/cauvo_sequencer.spice: build/rtl/cauvo_sequencer.v flow/netlist_spice.py
	$(PYTHON) flow/netlist_spice.py $< $@

# Drawn OTA core
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: netlists
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cauvo_ota.tcl < /dev/null > build/layout/magic.log 2>&1
	grep 'cauvo_ota:' build/layout/magic.log
	test -s build/layout/cauvo_ota.gds

# Main job: the VCO at the 100 kHz setting, typical corner
vco: build
	signoff sim $(CONFIG) oscillation --corner tt --out build/signoff/vco
	$(PY) -m measure.plot build/signoff/vco/spec/oscillation/tt/oscillation.txt build/vco.png

# Tests and sign-off
check: test pending signoff

test: build
	$(PY) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/cauvo_ota.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Design review runs, recorded in doc/design_review.rst
headroom: build
	for corner in ss_cold ff_hot; do \
	  signoff sim $(CONFIG) headroom --corner $$corner --out build/signoff/headroom-$$corner || exit 1; \
	done

review: build
	for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) oscillation --corner $$corner --out build/signoff/review-osc-$$corner || exit 1; \
	  signoff sim $(CONFIG) linear_range --corner $$corner --out build/signoff/review-lr-$$corner || exit 1; \
	  signoff sim $(CONFIG) mirror_step --corner $$corner --out build/signoff/review-step-$$corner || exit 1; \
	done

clean:
	rm -rf build
