# Drawn opamp_core and its picture

PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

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
