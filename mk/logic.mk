# -----------------------------------------------------------------------------
# logic.mk  SAR logic builds and tests
# -----------------------------------------------------------------------------

LOGIC_RTL     ?= rtl/sar_logic.sv
LOGIC_COSIM   ?= rtl/sar_cosim.sv
LOGIC_BENCH   ?= tests/logic/sar_logic_tb.sv
LOGIC_RESET   ?= tests/logic/sar_reset_tb.sv
LOGIC_MODEL   ?= rtl/sar_core_model.sv
LOGIC_BUILD   ?= build/rtl
LOGIC_SIM     ?= verilator
LOGIC_JOBS    ?= 2

LOGIC_SO      := $(LOGIC_BUILD)/sar_cosim.so
LOGIC_PORTS   := logic_in[4:0] code_out[10:0] drive_out[21:0]

ifeq ($(LOGIC_SIM),icarus)
LOGIC_TB      := $(LOGIC_BUILD)/bench/sar_logic_tb.vvp
LOGIC_TB_RUN  := vvp -n $(LOGIC_TB)
else
LOGIC_TB      := $(LOGIC_BUILD)/bench/sar_logic_tb
LOGIC_TB_RUN  := $(LOGIC_TB)
endif

.PHONY: cosim logic-lint logic-bench logic-reset logic-test

# -----------------------------------------------------------------------------
# d_cosim library
# -----------------------------------------------------------------------------
cosim: $(LOGIC_SO)

# vlnggen names the library after the first source ending in .v, so with .sv
# sources it writes ".so", which is renamed here. The rename replaces the old
# library at once, so a simulation that has it loaded keeps its copy. The exit
# status of vlnggen is zero even on failure, so the result is judged by the
# files it leaves. The port list it generated must match the order that the
# decks assume.
$(LOGIC_SO): $(LOGIC_COSIM) $(LOGIC_RTL)
	rm -rf $(LOGIC_BUILD)/cosim
	mkdir -p $(LOGIC_BUILD)/cosim
	cd $(LOGIC_BUILD)/cosim && ngspice vlnggen -- -j $(LOGIC_JOBS) \
	  --top-module sar_cosim $(abspath $(LOGIC_COSIM) $(LOGIC_RTL)) \
	  > vlnggen.log 2>&1 || { cat vlnggen.log; false; }
	! grep -q -e '-march=native' $(LOGIC_BUILD)/cosim/vlnggen.log
	ports="$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),\([0-9]*\),0)$$/\1[\2:0]/p' \
	  $(LOGIC_BUILD)/cosim/_obj_dir/inputs.h $(LOGIC_BUILD)/cosim/_obj_dir/outputs.h)"; \
	  test "$$(echo $$ports)" = "$(LOGIC_PORTS)" \
	  || { echo "d_cosim ports are '$$(echo $$ports)', expected '$(LOGIC_PORTS)'"; false; }
	test -f $(LOGIC_BUILD)/cosim/.so || { cat $(LOGIC_BUILD)/cosim/vlnggen.log; false; }
	mv $(LOGIC_BUILD)/cosim/.so $@

# -----------------------------------------------------------------------------
# Lint
# -----------------------------------------------------------------------------
logic-lint:
	mkdir -p $(LOGIC_BUILD)
	verilator --lint-only -Wall --top-module sar_cosim $(LOGIC_COSIM) $(LOGIC_RTL) \
	  > $(LOGIC_BUILD)/lint.log 2>&1 || { cat $(LOGIC_BUILD)/lint.log; false; }

# -----------------------------------------------------------------------------
# Self-checking bench
# -----------------------------------------------------------------------------
$(LOGIC_BUILD)/bench/sar_logic_tb: $(LOGIC_BENCH) $(LOGIC_RTL) $(LOGIC_MODEL)
	mkdir -p $(LOGIC_BUILD)/bench
	verilator --binary --timing --no-sched-zero-delay -j $(LOGIC_JOBS) \
	  --top-module sar_logic_tb \
	  -Mdir $(LOGIC_BUILD)/bench -o sar_logic_tb $(LOGIC_BENCH) $(LOGIC_RTL) $(LOGIC_MODEL) \
	  > $(LOGIC_BUILD)/bench/build.log 2>&1 || { cat $(LOGIC_BUILD)/bench/build.log; false; }

$(LOGIC_BUILD)/bench/sar_logic_tb.vvp: $(LOGIC_BENCH) $(LOGIC_RTL) $(LOGIC_MODEL)
	mkdir -p $(LOGIC_BUILD)/bench
	iverilog -g2012 -o $@ $(LOGIC_BENCH) $(LOGIC_RTL) $(LOGIC_MODEL)

# logic-bench and logic-reset exit zero whenever their figure is printed, so
# that a failing design reads as a failing figure and not as a run that
# could not be judged. A run that ends without its figure fails here.
logic-bench: $(LOGIC_TB)
	$(LOGIC_TB_RUN) > $(LOGIC_BUILD)/bench.log 2>&1 || true
	grep -E '^(FAIL|codes_checked = |[0-9]+ passed, |failures = )' $(LOGIC_BUILD)/bench.log \
	  || true
	grep -q -E '^failures = [0-9]+$$' $(LOGIC_BUILD)/bench.log

# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------
$(LOGIC_BUILD)/reset/sar_reset_tb.vvp: $(LOGIC_RESET) $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)/reset
	iverilog -g2012 -o $@ $(LOGIC_RESET) $(LOGIC_RTL)

logic-reset: $(LOGIC_BUILD)/reset/sar_reset_tb.vvp
	vvp -n $< > $(LOGIC_BUILD)/reset.log 2>&1 || true
	grep -E '^(unknown|[0-9]+ output samples)' $(LOGIC_BUILD)/reset.log || true
	grep -q -E '^unknown_outputs = [0-9]+$$' $(LOGIC_BUILD)/reset.log

# -----------------------------------------------------------------------------
# Both, failing on any failed check or unknown output
# -----------------------------------------------------------------------------
logic-test: logic-lint logic-bench logic-reset
	grep -q -x 'failures = 0' $(LOGIC_BUILD)/bench.log
	grep -q -x 'unknown_outputs = 0' $(LOGIC_BUILD)/reset.log
