# Crossed corners and doubled wires, outside CI

CORNER_SLOTS ?= 2
CORNER_BENCHES ?=
WIRES_DUTY ?=
LANE_RUN ?= build/signoff/bastap
LANE_LABEL ?= the signoff run in $(LANE_RUN)

.PHONY: corners wires wires_runs wires_table

# run every block bench at the crossed corners, then write the table even if runs failed
corners: netlist
	rm -rf build/corners
	$(VENV_PYTHON) scripts/corner_runs.py corners --runs build/corners --slots $(CORNER_SLOTS) \
	  $(if $(CORNER_BENCHES),--only $(CORNER_BENCHES))
	$(VENV_PYTHON) scripts/corner_table.py corners --runs build/corners --output doc/corners.md \
	  $(if $(CORNER_BENCHES),--only $(CORNER_BENCHES))

# run the block benches at wscale 1 and 2, the 16-seed duty bench only with WIRES_DUTY=1, then
# write the table, which wires_table can do again on its own once the signoff run exists
wires: wires_runs
	$(MAKE) wires_table

wires_runs: netlist
	rm -rf build/wires
	$(VENV_PYTHON) scripts/corner_runs.py wires --runs build/wires --slots $(CORNER_SLOTS) $(if $(WIRES_DUTY),--duty)

wires_table:
	$(VENV_PYTHON) scripts/corner_table.py wires --runs build/wires --output doc/wires_doubled.md \
	  --lane-run $(LANE_RUN) --lane-label "$(LANE_LABEL)" $(if $(WIRES_DUTY),--duty)
