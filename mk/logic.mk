# Logic lint, synthesis check and bench

LOGIC_RTL := rtl/bastap_logic.sv rtl/bastap_registers.sv rtl/bastap_sequencer.sv rtl/duty_loop.sv \
	rtl/prbs7_word.sv rtl/prbs31_word.sv

.PHONY: lint_logic synth_logic logic_bench

CHECK_TARGETS += lint_logic synth_logic

# lint the product logic and the duty path model
lint_logic:
	verilator --lint-only -Wall --top-module bastap_logic $(LOGIC_RTL)
	verilator --lint-only -Wall --timing --top-module duty_path model/duty_path.sv

# every module must map to generic gates with no latch
synth_logic:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang $(LOGIC_RTL) --top bastap_logic; \
	  synth -top bastap_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; check -assert; stat" > /dev/null
	@grep -m1 -E "^ +[0-9]+ cells$$" build/logic/synth.log

logic_bench:
	bash benches/logic_bench.sh
