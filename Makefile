# narzoom build and checks

PYTHON ?= python3
NGSPICE_SCRIPTS ?= /usr/local/share/ngspice/scripts
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all gmid cosim loop test signoff check clean

all: gmid cosim

# sizing tables
gmid: build/gmid/nfet_01v8.csv

build/gmid/nfet_01v8.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py build/gmid

# controller for d_cosim
# ngspice's shim shifts a 32-bit int for each port bit, which breaks bits 31 and up of the
# 35-bit output vector, so the build uses a copy of the shim with 64-bit shifts.
cosim: build/cosim/narzoom_cosim.so

build/cosim/narzoom_cosim.so: rtl/narzoom_cosim.v rtl/narzoom_ctrl.sv rtl/narzoom_loop.svh
	rm -rf build/cosim
	mkdir -p build/cosim/shim
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp > build/cosim/shim/verilator_shim.cpp
	ln -s $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(NGSPICE_SCRIPTS)/src/ngspice build/cosim/shim/
	echo "set sourcepath = ( $(CURDIR)/build/cosim/shim \$$sourcepath )" > build/cosim/.spiceinit
	cd build/cosim && ngspice vlnggen -- -I../../rtl --top-module narzoom_cosim ../../rtl/narzoom_cosim.v ../../rtl/narzoom_ctrl.sv
	test -f $@

# loop constants, committed with their generator
loop:
	$(PYTHON) tools/loop_constants.py

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
