# Drawn opamp_core and its picture

PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

DRAWN_BLOCKS = opamp_core
ANTENNA_DECK = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc

.PHONY: layout layout-png antenna

layout: build/layout/opamp_core.gds

layout-png: doc/opamp_core_layout.png

# Draw the cell from the kit's device generators
build/layout/opamp_core.gds: layout/opamp_core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/opamp_core.tcl </dev/null >build/layout/magic.log 2>&1
	grep '^opamp_core:' build/layout/magic.log
	test -s $@

# Render the picture for the documentation
doc/opamp_core_layout.png: build/layout/opamp_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# Run the kit's antenna deck on every drawn block
antenna: $(DRAWN_BLOCKS:%=build/layout/%.gds) layout/antenna_report.py
	mkdir -p build/antenna
	@set -e; for block in $(DRAWN_BLOCKS); do \
	  echo "== antenna $$block"; \
	  rm -f build/antenna/$$block.lyrdb; \
	  klayout -b -r $(ANTENNA_DECK) -rd input=$(CURDIR)/build/layout/$$block.gds -rd topcell=$$block \
	    -rd threads=1 -rd run_mode=flat -rd report=$(CURDIR)/build/antenna/$$block.lyrdb \
	    -rd log=$(CURDIR)/build/antenna/$$block.log >build/antenna/$$block.out 2>&1; \
	done
	$(PYTHON_EXE) layout/antenna_report.py $(DRAWN_BLOCKS:%=build/antenna/%.lyrdb)
