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

# Tap search of the model at tt on a line 1.25 times as long as the project's own, with the
# line's loss from the channel bench at that length
MODEL_LONG_LINE := 1.25
MODEL_LONG_RUN := build/model_long_line

.PHONY: model_long_line

model_long_line: all
	@mkdir -p $(MODEL_LONG_RUN)
	sed -e 's|^\.include spice/channel\.sp$$|.include $(CURDIR)/spice/channel.sp\n.param vdd=0.7|' \
	  -e 's|^XCH inp inn outp outn channel$$|& length=$(MODEL_LONG_LINE)|' benches/channel.sp > $(MODEL_LONG_RUN)/channel.sp
	cd $(MODEL_LONG_RUN) && ngspice -b channel.sp > channel.log 2>&1
	grep -E "^(loss_db|loss_6g25_db|delay_ns|loss_receiver_db) *=" $(MODEL_LONG_RUN)/channel.log
	BASTAP_CHANNEL_LENGTH=$(MODEL_LONG_LINE) signoff sim signoff/bastap.toml model --corner tt \
	  --out $(MODEL_LONG_RUN)/signoff > $(MODEL_LONG_RUN)/model.txt 2>&1 || { tail -20 $(MODEL_LONG_RUN)/model.txt; exit 1; }
	grep -E "^(channel_length|pulse_record_ui|pre_code|main_code|post_code|eye_height_mv|eye_width_ui|bathtub_width_ui) =" \
	  $(MODEL_LONG_RUN)/signoff/spec/model/tt/command.log
