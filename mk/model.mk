# -----------------------------------------------------------------------------
# model.mk  sar_core model bench builds
# -----------------------------------------------------------------------------

MODEL_BENCH   ?= bench/model/sar_model_bench.sv
MODEL_CORE    ?= rtl/sar_core_model.sv
MODEL_LOGIC   ?= rtl/sar_logic.sv
MODEL_BUILD   ?= build/model
MODEL_JOBS    ?= 2

MODEL_SOURCES := $(MODEL_BENCH) $(MODEL_LOGIC) $(MODEL_CORE)

.PHONY: model model-icarus

# -----------------------------------------------------------------------------
# Verilator
# -----------------------------------------------------------------------------
# The C++ is built at -O2 rather than the default -Os, for about 20% less
# CPU a frame.
model: $(MODEL_BUILD)/sar_model_bench

$(MODEL_BUILD)/sar_model_bench: $(MODEL_SOURCES)
	rm -rf $(MODEL_BUILD)/obj
	mkdir -p $(MODEL_BUILD)/obj
	verilator --binary --timing --no-sched-zero-delay -O3 -j $(MODEL_JOBS) \
	  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" \
	  --top-module sar_model_bench -Mdir $(MODEL_BUILD)/obj -o sar_model_bench \
	  $(MODEL_SOURCES) > $(MODEL_BUILD)/build.log 2>&1 \
	  || { cat $(MODEL_BUILD)/build.log; false; }
	! grep -q -e '-march=native' $(MODEL_BUILD)/build.log
	mv $(MODEL_BUILD)/obj/sar_model_bench $@

# -----------------------------------------------------------------------------
# Icarus
# -----------------------------------------------------------------------------
model-icarus: $(MODEL_BUILD)/sar_model_bench.vvp

$(MODEL_BUILD)/sar_model_bench.vvp: $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -o $@ $(MODEL_SOURCES)
