# Real-number model, built once with Verilator

MODEL_BINARY := build/model/bastap_model
MODEL_SOURCES := model/bastap_model_pkg.sv $(filter-out model/bastap_model_pkg.sv,$(wildcard model/*.sv))
MODEL_LOGIC := $(wildcard rtl/*.sv)

.PHONY: model

BUILD_TARGETS += model

model: $(MODEL_BINARY)

# One build job, to stay inside one core. Loops are not unrolled, because unrolling the
# nested phase and bit loops of the search makes a gigabyte of C++.
$(MODEL_BINARY): $(MODEL_SOURCES) $(MODEL_LOGIC) mk/model.mk
	@mkdir -p build/model
	verilator --binary --timing -j 1 -Wno-fatal --unroll-count 4 -MAKEFLAGS OPT_FAST=-O2 \
	  --top-module bastap_model \
	  --Mdir build/model/obj -o bastap_model $(MODEL_SOURCES) $(MODEL_LOGIC) > build/model/verilator.log 2>&1 \
	  || { tail -40 build/model/verilator.log; exit 1; }
	cp build/model/obj/bastap_model $@

# Channel bench at a line length with plain ngspice, printing the line's loss and delay
# $(1) is the length as a multiple of the 14 dB line and $(2) the run folder.
define channel_at_length
	@mkdir -p $(2)
	sed -e 's|^\.include spice/channel\.sp$$|.include $(CURDIR)/spice/channel.sp\n.param vdd=0.7|' \
	  -e 's|^XCH inp inn outp outn channel$$|& length=$(1)|' benches/channel.sp > $(2)/channel.sp
	cd $(2) && ngspice -b channel.sp > channel.log 2>&1
	grep -E "^(loss_db|loss_6g25_db|delay_ns|loss_receiver_db) *=" $(2)/channel.log
endef

# Tap search of the model at tt on a line 1.25 times as long as the project's own, with the
# line's loss from the channel bench at that length
MODEL_LONG_LINE := 1.25
MODEL_LONG_RUN := build/model_long_line

.PHONY: model_long_line lane_long_line

model_long_line: all
	$(call channel_at_length,$(MODEL_LONG_LINE),$(MODEL_LONG_RUN))
	BASTAP_CHANNEL_LENGTH=$(MODEL_LONG_LINE) signoff sim signoff/bastap.toml model --corner tt \
	  --out $(MODEL_LONG_RUN)/signoff > $(MODEL_LONG_RUN)/model.txt 2>&1 || { tail -20 $(MODEL_LONG_RUN)/model.txt; exit 1; }
	grep -E "^(channel_length|pulse_record_ui|pre_code|main_code|post_code|eye_height_mv|eye_width_ui|bathtub_width_ui) =" \
	  $(MODEL_LONG_RUN)/signoff/spec/model/tt/command.log

# Transistor lane at tt on the same line, at the model's codes and its two comparison settings
# signoff sim also judges rows that the lane prints only at other points, so it can exit
# non-zero on a good run. The target reports the lane bench's own exit instead, which signoff
# names in its output when it is not 0.
LANE_LONG_RUN := build/lane_long_line
LANE_LONG_LOG := $(LANE_LONG_RUN)/signoff/spec/lane/tt_wscale_1.0/command.log
LANE_LONG_FIGURES := (channel_length|(pre|main|post)_code(_s[0-9])?|trim_code|errors(_s[0-9])?|bits|eye_height_mv|eye_width_ui|eye_mv_s[0-9]|eye_width_ui_s[0-9]|model_eye_mv_s[0-9]|model_eye_width_ui_s[0-9]|model_error_pct|cpu_s|cpu_s_per_bit)

lane_long_line: all
	$(call channel_at_length,$(MODEL_LONG_LINE),$(LANE_LONG_RUN))
	@echo "lane_long_line: lane at tt on a line $(MODEL_LONG_LINE) times the 14 dB line, in $(LANE_LONG_RUN)/signoff"
	@BASTAP_CHANNEL_LENGTH=$(MODEL_LONG_LINE) signoff sim signoff/bastap.toml lane --corner tt --at wscale=1 \
	  --out $(LANE_LONG_RUN)/signoff > $(LANE_LONG_RUN)/lane.txt 2>&1; \
	echo "lane_long_line: signoff sim exited with $$? (see $(LANE_LONG_RUN)/lane.txt)"; \
	status=$$(sed -n 's/.*the command of bench lane exited with \([0-9][0-9]*\).*/\1/p' $(LANE_LONG_RUN)/lane.txt | head -n 1); \
	if [ -z "$$status" ]; then \
	  if grep -q "^cpu_s = " $(LANE_LONG_LOG) 2>/dev/null; then status=0; \
	  else echo "lane_long_line: the lane bench left no figures in $(LANE_LONG_LOG)"; tail -n 20 $(LANE_LONG_RUN)/lane.txt; exit 1; fi; \
	fi; \
	grep -E "^lane: " $(LANE_LONG_LOG); \
	grep -E "^$(LANE_LONG_FIGURES) =" $(LANE_LONG_LOG); \
	echo "lane_long_line: the lane bench exited with $$status"; \
	exit $$status
