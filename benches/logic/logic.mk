# Sequencer logic bench

# Keep the including Makefile's default goal
logic_default_goal := $(.DEFAULT_GOAL)

LOGIC_BENCH_FOLDER ?= build/logic

.PHONY: logic-bench

# Run the sequencer testbench on the RTL and the gate netlist
logic-bench: build/rtl/sequencer_synth.v
	$(PYTHON) benches/logic/run_logic_bench.py $(LOGIC_BENCH_FOLDER)

.DEFAULT_GOAL := $(logic_default_goal)
