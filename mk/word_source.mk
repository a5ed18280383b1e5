# Logic word source for d_cosim

WORD_SOURCE_VVP := build/word_source/prbs7_word.vvp
WORD_SOURCE_RTL := rtl/bastap_logic.sv rtl/bastap_registers.sv rtl/bastap_sequencer.sv rtl/duty_loop.sv \
	rtl/prbs7_word.sv rtl/prbs31_word.sv rtl/bench/word_source_top.sv

.PHONY: word_source

BUILD_TARGETS += word_source

word_source: $(WORD_SOURCE_VVP)

$(WORD_SOURCE_VVP): $(WORD_SOURCE_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s word_source_top -o $@ $^
