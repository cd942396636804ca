# poplar-sense: build and check targets. Each target stands alone and builds what it needs.
# Build output goes to build/ only.

BUILD := build
SAR_SRC := rtl/sar_cosim.sv rtl/sar.sv
SAR_LIB := $(BUILD)/sar/sar_cosim.so
PYTHON ?= python3
# every sign-off configuration in signoff/ (the locked limits file is included by them, not run)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup chain test

# ---- the README's two commands ------------------------------------------------------------
# Set-up: the Python packages of meas/ and tests/, and the logic's library for d_cosim.
setup: $(SAR_LIB)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# The whole circuit at the typical corner: calibration from reset, then the 30 uA step.
chain: setup
	signoff sim signoff/poplar.toml chain --corner typ --samples 0

# The tests: measurement code on known answers, then the sign-off of every configuration,
# then the list of what is still open.
test: setup
	$(PYTHON) -m pytest -q tests
	set -e; for cfg in $(CONFIGS); do signoff run $$cfg; done
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

# ---- calibration logic -------------------------------------------------------------------
# sar_cosim wraps sar with one input and one output vector for ngspice's d_cosim.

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
