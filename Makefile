# poplar-sense: build and check targets. Each target stands alone and builds what it needs.
# Build output goes to build/ only.

BUILD := build

# ---- calibration logic -------------------------------------------------------------------
# sar_cosim wraps sar with one input and one output vector for ngspice's d_cosim.
SAR_SRC := rtl/sar_cosim.sv rtl/sar.sv
SAR_LIB := $(BUILD)/sar/sar_cosim.so

.PHONY: sar-lib cosim-smoke sar-sim

# The Verilator library that d_cosim loads, built with ngspice's own vlnggen script and its
# default compiler flags. vlnggen names its output after the first *.v argument; with *.sv
# sources it writes '.so' in its working folder, which is renamed here.
sar-lib: $(SAR_LIB)

$(SAR_LIB): $(SAR_SRC)
	rm -rf $(BUILD)/sar/vlng
	mkdir -p $(BUILD)/sar/vlng
	cd $(BUILD)/sar/vlng && ngspice vlnggen -- --top-module sar_cosim $(addprefix $(CURDIR)/,$(SAR_SRC))
	test -f $(BUILD)/sar/vlng/.so
	mv $(BUILD)/sar/vlng/.so $@

# Logic smoke test in ngspice: the library in d_cosim with a behavioural comparator.
cosim-smoke: $(SAR_LIB)
	ngspice -b benches/cosim_smoke.sp

# The self-checking logic bench and the reset test, in Icarus.
sar-sim:
	bash benches/sar_sim.sh
