#!/usr/bin/env bash
# Logic bench and reset test
set -euo pipefail
cd "$(dirname "$0")/.."

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
rtl=(rtl/bastap_logic.sv rtl/bastap_registers.sv rtl/bastap_sequencer.sv rtl/duty_loop.sv
     rtl/prbs7_word.sv rtl/prbs31_word.sv)

# Hold a core slot for each Icarus run and stop a runaway on CPU time. The whole bench takes
# about 6 CPU s.
limited() { python3 benches/cores.py --cpu-s "$1" -- "${@:2}"; }

# Compile both benches
echo "logic: compiling the reset test and the testbench in Icarus"
limited 120 iverilog -g2012 -Wall -s logic_reset_tb -o "$out/logic_reset.vvp" rtl/bench/logic_reset_tb.sv "${rtl[@]}"
limited 120 iverilog -g2012 -Wall -s logic_tb -o "$out/logic_tb.vvp" rtl/bench/logic_tb.sv rtl/bench/word_source_top.sv \
  model/duty_path.sv "${rtl[@]}"

# Run them, keeping each log beside its image
echo "logic: running the reset test"
limited 300 vvp -n "$out/logic_reset.vvp" | tee "$out/logic_reset.log"
echo "logic: running the testbench"
limited 300 vvp -n "$out/logic_tb.vvp" | tee "$out/logic_tb.log"

# A run that ended without its figure did not run
grep -Eq '^unknown_outputs = [0-9]+$' "$out/logic_reset.log" \
  || { echo "logic: the reset test printed no unknown_outputs" >&2; exit 1; }
grep -Eq '^failures = [0-9]+$' "$out/logic_tb.log" \
  || { echo "logic: the testbench printed no failures" >&2; exit 1; }
