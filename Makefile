# Bulref build and test

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

.PHONY: all circuit cosim setup test pytest check-generated signoff trim target budget clean

all: circuit cosim

# netlists written by scripts
GENERATED := circuit/bulref_core.spice circuit/bulref_mux.spice

circuit: $(GENERATED)

circuit/bulref_core.spice: circuit/gen_core.py
	$(PYTHON) circuit/gen_core.py > $@

circuit/bulref_mux.spice: circuit/gen_mux.py
	$(PYTHON) circuit/gen_mux.py > $@

# compare committed netlists with their generators
check-generated:
	$(PYTHON) circuit/gen_core.py | diff -q - circuit/bulref_core.spice
	$(PYTHON) circuit/gen_mux.py 2>/dev/null | diff -q - circuit/bulref_mux.spice
	@echo "check-generated: netlists match their generators"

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
setup:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest

# production trim at 27 C on the typical corner
trim: all
	$(PYTHON) benches/trim.py

# trim target from the typical corner's zero-TC point, committed in trim/target.inc
target: all
	$(PYTHON) trim/find_target.py

# offset budget of the matched devices at the typical corner, for doc/offset_budget.md
budget: all
	$(PYTHON) benches/offset_budget.py

pytest: setup all
	$(PYTHON) -m pytest -v tests

# sign-off of every configuration
signoff: all
	$(SIGNOFF) run signoff/bulref.toml
	$(SIGNOFF) run signoff/bulref_core.toml

test: check-generated pytest signoff
	@echo "test: open items in signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD) spec
