# Power budget at tt, outside CI

POWER_BENCHES := clkgen ffe_delay serializer driver detector
POWER_SLOTS ?= 2
LANE_RUN ?= build/signoff/bastap
LANE_LOG ?= $(LANE_RUN)/spec/lane/tt/command.log
LOGIC_POWER ?= $(LANE_RUN)/spec/flow/tt/command.log
LOGIC_LABEL ?= the flow bench of that run, typical library, vectorless

.PHONY: power power_runs power_table

# check the inputs before the benches run, then write the budget into the datasheet
power:
	@test -n "$(LOGIC_POWER)" || { echo "power: set LOGIC_POWER to a file with a line logic_power_uw = NUMBER"; exit 1; }
	@test -f "$(LOGIC_POWER)" || { echo "power: no logic power report at $(LOGIC_POWER)"; exit 1; }
	@test -f "$(LANE_LOG)" || { echo "power: no lane log at $(LANE_LOG) (set LANE_RUN or LANE_LOG)"; exit 1; }
	$(MAKE) --no-print-directory power_runs
	$(MAKE) --no-print-directory power_table

# run the block benches at tt, at most POWER_SLOTS at once
power_runs: netlist venv
	rm -rf build/power
	@mkdir -p build/power
	printf '%s\n' $(POWER_BENCHES) | xargs -P $(POWER_SLOTS) -I BENCH sh -c \
	  'echo "power: BENCH at tt"; /usr/bin/time -f "BENCH %U %S" -o build/power/BENCH.time \
	  signoff sim signoff/bastap.toml BENCH --corner tt --at wscale=1 --out build/power/BENCH \
	  > build/power/BENCH.txt 2>&1 || { echo "power: BENCH failed, see build/power/BENCH.txt"; exit 1; }'
	@awk '{ user += $$2; kernel += $$3 } END { printf "power: the benches took %.0f CPU s (%.0f user, %.0f system)\n", user + kernel, user, kernel }' build/power/*.time

# write the budget from the runs in build/power
power_table: venv
	@test -n "$(LOGIC_POWER)" || { echo "power: set LOGIC_POWER to a file with a line logic_power_uw = NUMBER"; exit 1; }
	$(VENV_PYTHON) scripts/power_budget.py --runs build/power --lane-log "$(LANE_LOG)" \
	  --logic-power "$(LOGIC_POWER)" --logic-label "$(LOGIC_LABEL)" --datasheet doc/datasheet.md \
	  --revision "$$(git describe --always --dirty)"
