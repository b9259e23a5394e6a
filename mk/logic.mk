# ----------------------------------------------------------------------------
# logic.mk  SAR logic cosimulation library and testbenches
# ----------------------------------------------------------------------------

LOGIC_RTL        := rtl/sar_logic.sv
LOGIC_COSIM_RTL  := rtl/sar_cosim.sv
LOGIC_COSIM      := build/cosim/sar_cosim.so
LOGIC_BUILD      := build/logic
LOGIC_BENCH      := $(LOGIC_BUILD)/verilator/sar_logic_tb
LOGIC_RESET      := $(LOGIC_BUILD)/sar_logic_reset_tb.vvp
LOGIC_JOBS       ?= 2

.PHONY: cosim logic

# ============================================================================
# d_cosim library
# ============================================================================

# vlnggen names its output after the first argument ending in .v, so the .sv
# sources leave a library called just ".so", which is renamed here. vlnggen
# quits with status 0 on a Verilator error, so the library itself is tested.
cosim: $(LOGIC_COSIM)

$(LOGIC_COSIM): $(LOGIC_COSIM_RTL) $(LOGIC_RTL)
	rm -rf build/cosim/_obj_dir build/cosim/.so $@
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(abspath $(LOGIC_COSIM_RTL) $(LOGIC_RTL)) \
	  < /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# ============================================================================
# Testbenches
# ============================================================================

$(LOGIC_BENCH): tests/logic/sar_logic_tb.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	verilator --binary --timing --top-module sar_logic_tb --build-jobs $(LOGIC_JOBS) \
	  -Mdir $(LOGIC_BUILD)/verilator -o sar_logic_tb \
	  tests/logic/sar_logic_tb.sv $(LOGIC_RTL) > $(LOGIC_BUILD)/verilator.log 2>&1 \
	  || { cat $(LOGIC_BUILD)/verilator.log; exit 1; }

$(LOGIC_RESET): tests/logic/sar_logic_reset_tb.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $@ tests/logic/sar_logic_reset_tb.sv $(LOGIC_RTL)

# Prints failures = N from the Verilator bench and unknown_outputs = N from
# the Icarus reset test. A tool that fails stops the target.
logic: $(LOGIC_BENCH) $(LOGIC_RESET)
	$(LOGIC_BENCH) +verilator+quiet
	vvp -n $(LOGIC_RESET)
