# Build, test and sign off the delta-sigma modulator

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME = $(CURDIR)/build/xschem_home

LEAF_CELLS = opamp cmfb bias integrator1 integrator2 phasegen comparator
LEAF_NETLISTS = $(LEAF_CELLS:%=build/blocks/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists packages check test signoff cpu demo pending clean

all: netlists

# Install the Python packages that the benches and tests import
packages: build/python.stamp

build/python.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(LEAF_NETLISTS) build/blocks/opamp_core.spice build/rtl/sequencer.spice build/benches/clock.inc

# Netlist each leaf schematic as a subcircuit
.SECONDEXPANSION:
build/blocks/%.spice: blocks/$$*/$$*.sch blocks/$$*/$$*.sym
	mkdir -p build/blocks $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/blocks $<
	grep -q '^.subckt $*' $@

# Join the opamp and its CMFBs into the opamp_core cell
build/blocks/opamp_core.spice: blocks/opamp_core/opamp_core.spice build/blocks/opamp.spice build/blocks/cmfb.spice
	cat $^ > $@

# Spell out the bench clock and supply ramp
build/benches/clock.inc: benches/clock_pwl.py
	mkdir -p build/benches
	$(PYTHON) benches/clock_pwl.py $@ --cycles 270

include rtl/rtl.mk
include layout/layout.mk
include benches/opamp/opamp.mk
include benches/runs.mk
include benches/model/model.mk
include benches/overload.mk
include benches/logic/logic.mk
include benches/plots/plots.mk

test: packages
	$(PYTHON) -m pytest -v tests

# Run every configuration whole, then show what is still open
signoff: netlists packages layout
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done
	@$(MAKE) --no-print-directory pending cpu

# Sum the CPU of every simulation of the last sign-off
# 180 CPU-minutes let a 2-core machine finish CI within its 120 minutes.
cpu:
	@echo "== CPU of the sign-off"
	$(PYTHON) benches/cpu_minutes.py --max-minutes 180 \
	  $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config))))

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: netlists test antenna signoff

# Convert 0.3 of full scale on transistors at typical
demo: netlists packages layout
	signoff sim signoff/modulator.toml dc_sweep --corner tt_1p20V_27C --at vin_fs=0.3

clean:
	rm -rf build
