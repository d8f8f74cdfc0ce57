# Bulref build and test

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

.PHONY: all circuit cosim test trim clean

all: circuit cosim

# netlists written by scripts
circuit: circuit/bulref_mux.spice

circuit/bulref_mux.spice: circuit/gen_mux.py
	$(PYTHON) circuit/gen_mux.py > $@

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

clean:
	rm -rf $(BUILD) spec
