# bastap build and checks

SHELL := /bin/bash
XSCHEM ?= xschem
VENV_PYTHON ?= .venv/bin/python
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlist venv lint test lane review review_runs review_table clean

# each mk/*.mk adds its products to BUILD_TARGETS and its checks to CHECK_TARGETS
BUILD_TARGETS :=
CHECK_TARGETS :=
include $(sort $(wildcard mk/*.mk))

all: netlist venv $(BUILD_TARGETS)

netlist: $(NETLISTS)

# xschem wants a .xschem folder in HOME, and an undo buffer in memory for parallel runs
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/symbols/*.sym) xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc -o build/xschem $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }

venv: $(VENV_PYTHON)

$(VENV_PYTHON): requirements.txt
	python3 -m venv .venv
	.venv/bin/python -m pip install -q -r requirements.txt
	@touch $@

lint: lint_logic

# project tests beside the whole sign-off
# The tests write their log to build/tests.log, which is printed once the sign-off ends, and
# the sign-off's verdict is repeated last. Either failing fails the target.
test: all lint $(CHECK_TARGETS)
	@mkdir -p build
	@echo "make: project tests running beside the sign-off (build/tests.log)"
	@$(VENV_PYTHON) -m pytest -q tests > build/tests.log 2>&1 & tests=$$!; \
	signoff run signoff/bastap.toml | tee build/signoff.log; signoff_status=$${PIPESTATUS[0]}; \
	wait $$tests; tests_status=$$?; \
	echo; echo "make: project tests (exit $$tests_status):"; cat build/tests.log; \
	echo; echo "make: sign-off (exit $$signoff_status), its last line:"; tail -n 1 build/signoff.log; \
	[ $$signoff_status = 0 ] && [ $$tests_status = 0 ]

# transistor lane at the typical corner, with its eyes and its cost
# signoff prints its summary only when the bench ends, so the bench's own progress is followed in
# the command log of its run folder until signoff exits. signoff's exit status is the target's.
LANE_OUT := build/lane_tt
LANE_SIM = signoff sim signoff/bastap.toml lane --corner tt --at wscale=1 --out $(LANE_OUT)

lane: all
	@rm -rf $(LANE_OUT) $(LANE_OUT).txt
	@mkdir -p $(dir $(LANE_OUT))
	@echo "make: $(LANE_SIM)"
	@$(LANE_SIM) > $(LANE_OUT).txt 2>&1 & sim=$$!; \
	log=; \
	while [ -z "$$log" ] && kill -0 $$sim 2>/dev/null; do \
	  sleep 1; log=$$(find $(LANE_OUT) -name command.log 2>/dev/null | head -n 1); \
	done; \
	[ -n "$$log" ] || log=$$(find $(LANE_OUT) -name command.log 2>/dev/null | head -n 1); \
	[ -z "$$log" ] || tail -n +1 -f --pid=$$sim "$$log"; \
	wait $$sim; status=$$?; \
	echo; echo "make: signoff sim (exit $$status), saved in $(LANE_OUT).txt:"; cat $(LANE_OUT).txt; \
	echo; echo "make: eye diagrams:"; \
	find $(LANE_OUT) -name eye.png 2>/dev/null | sort | sed 's/^/  /' | grep . || echo "  none"; \
	echo "make: CPU time of the model and the lane:"; \
	{ [ -n "$$log" ] && grep -E '^(model|lane): .* took .*CPU s' "$$log"; } | sed 's/^/  /' | grep . || echo "  not printed"; \
	exit $$status

# design-review studies at tt, ss and ff, each with wires at 1 and 2, then their table
# The table takes the lane's rank 0 margins from the lane runs of a signoff run (LANE_RUN), so
# review_table can be run again on its own once that run exists.
REVIEW_BENCHES := crossing mux_settle
LANE_RUN ?= build/signoff/bastap

review: review_runs
	$(MAKE) review_table

review_runs: all
	@mkdir -p build/review
	for bench in $(REVIEW_BENCHES); do \
	  for corner in tt ss ff; do \
	    $(VENV_PYTHON) scripts/corner_runs.py hold -- signoff sim signoff/bastap.toml $$bench --corner $$corner \
	      --out build/review/$$bench.$$corner > build/review/$$bench.$$corner.txt 2>&1 || true; \
	    $(VENV_PYTHON) scripts/corner_runs.py hold -- signoff sim signoff/bastap.toml $$bench --corner $$corner \
	      --at wscale=2 --out build/review/$$bench.$$corner.w2 > build/review/$$bench.$${corner}_wscale_2.txt 2>&1 || true; \
	  done; \
	done

review_table:
	for run in tt ss ff ss_wscale_2; do \
	  cp $(LANE_RUN)/spec/lane/$$run/command.log build/review/lane.$$run.txt 2>/dev/null || true; \
	done
	$(VENV_PYTHON) scripts/review_table.py build/review doc/review_runs.rst

clean:
	rm -rf build
