# Datasheet results table and curves

# Keep the including Makefile's default goal
plots_default_goal := $(.DEFAULT_GOAL)

PYTHON ?= python3
RUN ?= build/signoff/modulator
LOOP_GAIN_RUN ?= $(RUN)
MODEL_RUN ?= $(RUN)
FIGURES_COMMAND ?= make figures RUN=$(RUN)

.PHONY: figures

# Table of the sign-off figures, then every curve
figures: packages
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || \
	  { echo "figures: matplotlib is not installed for $(PYTHON)"; exit 1; }
	$(PYTHON) benches/plots/results_table.py $(RUN) --command '$(FIGURES_COMMAND)'
	$(PYTHON) benches/plots/plot_settling.py $(RUN)
	$(PYTHON) benches/plots/plot_wakeup.py $(RUN)
	$(PYTHON) benches/plots/plot_loop_gain.py $(LOOP_GAIN_RUN)
	@if [ -d $(MODEL_RUN)/spec/sndr_model ]; then \
	  echo "$(PYTHON) benches/plots/plot_sndr.py $(MODEL_RUN)"; \
	  $(PYTHON) benches/plots/plot_sndr.py $(MODEL_RUN); \
	else \
	  echo "figures: skipping the model plots, $(MODEL_RUN)/spec/sndr_model does not exist"; \
	fi

# Restore the default goal
.DEFAULT_GOAL := $(plots_default_goal)
