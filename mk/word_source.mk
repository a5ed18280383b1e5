# Logic word source for d_cosim

WORD_SOURCE_VVP := build/word_source/prbs7_word.vvp
# LOGIC_RTL comes from mk/logic.mk, which the Makefile includes first
WORD_SOURCE_RTL := $(LOGIC_RTL) rtl/bench/word_source_top.sv

.PHONY: word_source

BUILD_TARGETS += word_source

word_source: $(WORD_SOURCE_VVP)

$(WORD_SOURCE_VVP): $(WORD_SOURCE_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s word_source_top -o $@ $^
