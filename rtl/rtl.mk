# Sequencer netlist

SEQUENCER_CELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# Keep the including Makefile's default goal. An empty goal here lets the next target
# defined after this file become the default, as it would without the include.
sequencer_default_goal := $(.DEFAULT_GOAL)

# Synthesize the gate netlist
build/rtl/sequencer_synth.v: rtl/sequencer.sv rtl/synth.ys
	mkdir -p build/rtl
	sed 's|\$$PDK_ROOT|$(PDK_ROOT)|g' rtl/synth.ys > build/rtl/synth.ys
	yosys -q -l build/rtl/synth.log -s build/rtl/synth.ys

# Convert it to a subcircuit of kit cells
build/rtl/sequencer.spice: build/rtl/sequencer_synth.v rtl/netlist_spice.py
	python3 rtl/netlist_spice.py $< $(SEQUENCER_CELL_SPICE) $@

# Restore the default goal
.DEFAULT_GOAL := $(sequencer_default_goal)
