# Crossing runs and the long conversion run

# Keep the including Makefile's default goal
runs_default_goal := $(.DEFAULT_GOAL)

CROSSINGS_JOBS ?= 1
CROSSINGS_COMMAND ?= make crossings
LONG_CYCLES ?= 2000
LONG_CORNERS ?= ff_1p32V_70C ff_1p08V_70C
LONG_COMMAND ?= make long-run LONG_CYCLES=$(LONG_CYCLES)
LONG_RUNS = $(LONG_CORNERS:%=long-run-%)

.PHONY: crossings long-run $(LONG_RUNS)

# Block benches at the four crossing cases
crossings: netlists packages layout
	signoff validate benches/crossings/crossings.toml
	$(PYTHON) benches/crossings/run_crossings.py --jobs $(CROSSINGS_JOBS) \
	  --command '$(CROSSINGS_COMMAND)' --doc doc/crossings.rst

# Clock for the long run, written afresh because its length follows LONG_CYCLES.
# Ten cycles more than the conversion cover the release, reset and ready.
build/long_run/clock.inc: benches/clock_pwl.py FORCE
	mkdir -p build/long_run
	$(PYTHON) benches/clock_pwl.py $@.new --cycles $$(( $(LONG_CYCLES) + 10 ))
	if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

# One corner of the long run; make -j2 runs both corners at once
$(LONG_RUNS): long-run-%: netlists packages layout build/long_run/clock.inc
	signoff validate benches/crossings/long_run.toml
	$(PYTHON) benches/crossings/run_crossings.py --check benches/crossings/long_run.toml
	signoff sim benches/crossings/long_run.toml long_run --corner $* \
	  --at cycles=$(LONG_CYCLES) --out build/signoff/h_runs_long_$* -j 1 2>&1 | tee build/long_run/$*.log

# Both corners, then the result page
long-run: $(LONG_RUNS)
	$(PYTHON) benches/post_long_run.py --report doc/long_run.rst --command '$(LONG_COMMAND)' \
	  $(foreach corner,$(LONG_CORNERS),$(corner)=build/signoff/h_runs_long_$(corner))

.PHONY: FORCE
FORCE:

# Restore the default goal
.DEFAULT_GOAL := $(runs_default_goal)
