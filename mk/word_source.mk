# PRBS7 word source for d_cosim

WORD_SOURCE_VVP := build/word_source/prbs7_word.vvp

.PHONY: word_source

BUILD_TARGETS += word_source

word_source: $(WORD_SOURCE_VVP)

$(WORD_SOURCE_VVP): rtl/prbs7_word.sv rtl/bench/word_source_top.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s word_source_top -o $@ $^
