# build output goes to build/ only

BUILD := build
SAR_SRC := rtl/sar_cosim.sv rtl/sar.sv
SAR_LIB := $(BUILD)/sar/sar_cosim.so
PYTHON ?= python3
# every sign-off configuration in signoff/ (the locked limits file is included by them, not run)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LAYOUT := $(BUILD)/layout/core.gds
EXTRACTED := $(BUILD)/layout/core_extracted.spice
MODEL_OSDI := $(BUILD)/model/poplar.osdi

.PHONY: setup chain test

# the README's two commands
# set-up: Python packages, the logic's library for d_cosim, the drawn core with its extracted
# netlist, and the behavioural model
setup: $(SAR_LIB) $(EXTRACTED) $(MODEL_OSDI)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# the whole circuit at typ
chain: setup
	signoff sim signoff/poplar.toml chain --corner typ --samples 0

# tests, sign-off of every configuration, open items
test: setup
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/rules.py $(LAYOUT)
	set -e; for cfg in $(CONFIGS); do signoff run $$cfg; done
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

# calibration logic
# sar_cosim wraps sar with one input and one output vector for ngspice's d_cosim.

.PHONY: sar-lib cosim-smoke sar-sim flow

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

# The logic through the stock ORFS flow, timed at the kit's slow and fast corners.
flow:
	bash flow/run.sh

# behavioural model
.PHONY: model

# The Verilog-A model of the analog top, for ngspice's OSDI; the model bench fits it.
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/poplar.va
	mkdir -p $(dir $@)
	openvaf model/poplar.va -o $@

# records outside CI
.PHONY: crossings powerup linearity settling calibration schematic plots

# Each block's shortest bench at the crossings: slow and hot, fast and cold, fast at 1.0 V, and
# passives against transistors.
crossings: setup
	$(PYTHON) design/record.py crossings --out doc/crossings.md

# Start-up and calibration after 1 us and 100 us supply ramps, ibias from either bench source,
# rst_n at its earliest allowed rise.
powerup: setup
	$(PYTHON) design/record.py powerup --out doc/powerup.md

# The DAC at every code, at the three corners.
linearity: setup
	$(PYTHON) design/record.py linearity --out doc/linearity.md

# The calibration followed for 60 us after done, at the three corners.
settling: setup
	$(PYTHON) design/record.py settling --out doc/settling.md

# The search against the model over a fine sweep of dark current.
calibration: setup
	$(PYTHON) design/record.py calibration --out doc/calibration.md

# The TIA's benches and the chain with the core as its schematic, beside the extracted figures.
schematic: setup
	$(PYTHON) design/record.py schematic --out doc/schematic.md

# The datasheet's plots, from the last `signoff run signoff/poplar.toml` and the linearity record.
plots:
	$(PYTHON) doc/plots.py

# the drawn core
.PHONY: layout picture

layout: $(EXTRACTED)

# IHP's PCells load only inside klayout, and one PCell run at a time.
$(LAYOUT): layout/core.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout flock /tmp/poplar-pcell.lock klayout -zz -r layout/core.py
	test -s $@

# Magic's netlist (-D core_extracted= leaves the project's key empty), then the project's own.
$(EXTRACTED): $(LAYOUT) cells/core.spice layout/extracted.py signoff/core.toml
	signoff extract signoff/core.toml core -D core_extracted= --to $(BUILD)/magic
	$(PYTHON) layout/extracted.py $(BUILD)/magic/core.spice $(LAYOUT) $@ --top core

picture: $(LAYOUT)
	$(PYTHON) layout/picture.py
