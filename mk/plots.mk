# Datasheet plots from a signoff run

PLOTS_RUN ?= build/signoff/bastap
PLOTS_LANE_RUN ?= $(PLOTS_RUN)
PLOTS_MODEL_RUN ?= $(PLOTS_RUN)
PLOTS_CORNERS ?= tt ss ff
PLOTS_REVISION ?=

.PHONY: plots

# draw the eyes, the bathtub and the training trace into doc/img
plots: venv
	@test -n "$(PLOTS_REVISION)" || { echo "plots: set PLOTS_REVISION to the git revision of the run"; exit 1; }
	@for run in $(PLOTS_LANE_RUN) $(PLOTS_MODEL_RUN); do \
	  test -d $$run/spec || { echo "plots: $$run/spec is missing; run signoff run signoff/bastap.toml or set PLOTS_RUN"; exit 1; }; \
	done
	$(VENV_PYTHON) scripts/plot_datasheet.py --revision $(PLOTS_REVISION) --lane-run $(PLOTS_LANE_RUN) \
	  --model-run $(PLOTS_MODEL_RUN) --corners $(PLOTS_CORNERS) --output doc/img
