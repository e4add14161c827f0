# Sine run of the whole modulator against the model

SINE_CYCLES ?= 2048
SINE_CORNER = tt_1p20V_27C
SINE_DOC ?= doc/sine_run.rst
SINE_OUT ?= build/signoff/h_model_sine
SINE_COMMAND ?= make sine-run SINE_CYCLES=$(SINE_CYCLES)

.PHONY: sine-run FORCE

# Clock for the sine run, written afresh because its length follows SINE_CYCLES.
# Ten cycles more than the conversion cover the release, reset and ready.
build/sine_run/clock.inc: benches/clock_pwl.py FORCE
	mkdir -p build/sine_run
	$(PYTHON) benches/clock_pwl.py $@.new --cycles $$(( $(SINE_CYCLES) + 10 ))
	if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

# Run the whole circuit and the model, then write the result page even when a row failed
sine-run: netlists packages layout build/sine_run/clock.inc
	signoff validate benches/model/sine_run.toml
	status=0; signoff sim benches/model/sine_run.toml sine_run --corner $(SINE_CORNER) \
	  --at cycles=$(SINE_CYCLES) --out $(SINE_OUT) -j 1 > build/sine_run/run.log 2>&1 || status=$$?; \
	cat build/sine_run/run.log; \
	$(PYTHON) benches/model/post_sine_run.py --report $(SINE_DOC) --command '$(SINE_COMMAND)' $(SINE_OUT) \
	  || status=1; \
	exit $$status
