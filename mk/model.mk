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
