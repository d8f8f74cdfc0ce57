# Bulref build and test

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

.PHONY: all circuit netlists cosim layout layout-png setup test pytest signoff trim target nodeset budget crossings transients plots plots-setup clean

all: circuit cosim layout

# netlists written by scripts
# The committed netlists in circuit/ are what the benches simulate. `make circuit` writes
# the generators' output to build/circuit/, and sign-off compares the two ([[rebuilt]]);
# `make netlists` rewrites the committed ones after a change to a generator.
GENERATED := circuit/bulref_core.spice circuit/bulref_mux.spice
BUILT_NETLISTS := $(addprefix $(BUILD)/,$(GENERATED))

circuit: $(BUILT_NETLISTS)

$(BUILD)/circuit/bulref_core.spice: circuit/gen_core.py FORCE
	@mkdir -p $(dir $@)
	$(PYTHON) circuit/gen_core.py > $@

$(BUILD)/circuit/bulref_mux.spice: circuit/gen_mux.py FORCE
	@mkdir -p $(dir $@)
	$(PYTHON) circuit/gen_mux.py > $@

netlists: $(BUILT_NETLISTS)
	cp $(BUILD)/circuit/bulref_core.spice circuit/bulref_core.spice
	cp $(BUILD)/circuit/bulref_mux.spice circuit/bulref_mux.spice

FORCE:

# core layout, drawn with KLayout's Python module
PYTHON_EXE ?= $(PYTHON)
LAYOUT_GDS := $(BUILD)/gds/bulref_core.gds
LAYOUT_PARTS := $(BUILD)/gds/bulref_core.parts.json

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/bulref_core.py circuit/gen_core.py
	$(PYTHON_EXE) layout/bulref_core.py

# picture of the core from KLayout's own renderer, labelled from the outlines that the layout script writes
layout-png: doc/layout_core.png

doc/layout_core.png: $(LAYOUT_GDS) layout/render.py
	$(PYTHON_EXE) layout/render.py $(LAYOUT_GDS) $@ --parts $(LAYOUT_PARTS) --scale 50


# trim register for d_cosim
NGSPICE ?= ngspice
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/bulref_trim_cosim.so
COSIM_SOURCES := rtl/bulref_trim_cosim.sv rtl/bulref_trim.sv

cosim: $(COSIM_LIB)

# vlnggen names its library after the first source ending in .v and works in
# the current directory, so the wrapper is linked in as a .v file and the
# build runs inside build/cosim. vlnggen exits 0 even when Verilator fails,
# so the library is removed first and checked afterwards.
$(COSIM_LIB): $(COSIM_SOURCES)
	mkdir -p $(COSIM_DIR)
	rm -rf $@ $(COSIM_DIR)/bulref_trim_cosim_obj_dir
	ln -sf $(abspath rtl/bulref_trim_cosim.sv) $(COSIM_DIR)/bulref_trim_cosim.v
	cd $(COSIM_DIR) && $(NGSPICE) -b vlnggen -- --top-module bulref_trim_cosim \
		bulref_trim_cosim.v $(abspath rtl/bulref_trim.sv) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: $@ was not built"; exit 1; }
	@echo "cosim: built $@"

# test tools
# Debian's Python is externally managed, so pytest comes from the distribution
# (python3-pytest) and runs under whichever Python has it.
PYTEST_PYTHON ?= $(shell for p in $(PYTHON) /usr/bin/python3; do $$p -c "import pytest" 2>/dev/null && { echo $$p; break; }; done)

setup:
	@test -n "$(PYTEST_PYTHON)" || { echo "setup: pytest is missing; install it with apt-get install python3-pytest"; exit 1; }
	@echo "setup: pytest under $(PYTEST_PYTHON)"

# production trim at 27 C on the typical corner
trim: all
	$(PYTHON) benches/trim.py

# trim target from the typical corner's zero-TC point, committed in trim/target.inc
target: all
	$(PYTHON) trim/find_target.py

# operating-point seed of the settled benches, committed in benches/nodeset.inc
# Rerun after a change to a block's nets or bias; pytest checks that every seeded net exists.
nodeset: all
	$(PYTHON) benches/gen_nodeset.py

# offset budget of the matched devices at the typical corner, for doc/offset_budget.md
budget: all
	$(PYTHON) benches/offset_budget.py

pytest: setup all
	$(PYTEST_PYTHON) -m pytest -v tests

# sign-off of every configuration
signoff: all
	$(SIGNOFF) run signoff/bulref.toml
	$(SIGNOFF) run signoff/bulref_core.toml

test: pytest signoff
	@echo "test: open items in signoff/pending"
	@cat signoff/pending

# datasheet curves, from signoff sim runs without mismatch; needs matplotlib (python3-matplotlib)
PLOT_PYTHON ?= /usr/bin/python3

plots-setup:
	@$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || { echo "plots: matplotlib is missing under $(PLOT_PYTHON); install it with apt-get install python3-matplotlib"; exit 1; }
	@echo "plots: matplotlib under $(PLOT_PYTHON)"

plots: plots-setup all
	$(PLOT_PYTHON) doc/plot_curves.py

# each block's shortest bench at the crossings of the ranges, run once outside CI
crossings: all
	bash crossings/run.sh | tee $(BUILD)/crossings.txt

# load and line transients at three corners, written into doc/records.md, outside CI
transients: all
	$(PYTHON) benches/transients.py

clean:
	rm -rf $(BUILD) spec

# trim register benches
# The logic bench builds the register and model/bulref_model.sv with Verilator,
# and the reset test builds the register alone with Icarus.
.PHONY: logic reset

logic:
	bash tb/logic.sh

reset:
	bash tb/reset.sh

# trim register through the stock OpenROAD flow on sky130hd
# run.sh runs the whole flow in build/flow and prints the slack at both corners.
FLOW_SOURCES := flow/run.sh flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/padding.tcl \
	flow/sta.tcl rtl/bulref_trim.sv
FLOW_GDS := $(BUILD)/flow/results/sky130hd/bulref_trim/base/6_final.gds

.PHONY: flow flow-png

flow:
	bash flow/run.sh

$(FLOW_GDS): $(FLOW_SOURCES)
	bash flow/run.sh

# picture of the routed register
flow-png: doc/flow_trim.png

doc/flow_trim.png: $(FLOW_GDS) flow/render.py layout/render.py
	$(PYTHON_EXE) flow/render.py $(FLOW_GDS) $@

# model records
# Records too long for CI: the model bench is run once at each corner, and its fitted
# parameters drive the model over temperature at every code, and over supply and load.
RECORD_CORNERS := tt slow_cold fast_hot
RECORD_DIR := $(BUILD)/records

.PHONY: model-lint records records-fit records-model

model-lint:
	verilator --lint-only --timing -Wall model/bulref_model.sv

records-fit: all
	@for corner in $(RECORD_CORNERS); do \
		echo "records: model bench at $$corner"; \
		rm -rf $(RECORD_DIR)/$$corner; \
		$(SIGNOFF) sim signoff/bulref.toml model --corner $$corner --samples 0 --out $(RECORD_DIR)/$$corner || exit 1; \
	done

records-model:
	$(PYTHON) model/records.py $(RECORD_DIR) $(RECORD_CORNERS)

records: records-fit
	$(MAKE) records-model
