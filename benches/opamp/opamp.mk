# First-stage mismatch run of the shared opamp

# Keep the including Makefile's default goal
opamp_default_goal := $(.DEFAULT_GOAL)

FIRST_STAGE_CORNER ?= ss_1p08V_0C
FIRST_STAGE_SAMPLES ?= 200
FIRST_STAGE_JOBS ?= 1
FIRST_STAGE_COMMAND ?= make first-stage-mismatch

.PHONY: first-stage-mismatch

# Sweep the first stage up and down over mismatch and write the result table
first-stage-mismatch: netlists
	$(PYTHON) benches/opamp/first_stage_mismatch.py --corner $(FIRST_STAGE_CORNER) \
	  --samples $(FIRST_STAGE_SAMPLES) --jobs $(FIRST_STAGE_JOBS) --out build/opamp/first_stage \
	  --table doc/first_stage_mismatch.rst --command '$(FIRST_STAGE_COMMAND)'

.DEFAULT_GOAL := $(opamp_default_goal)
