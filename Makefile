# narzoom build and checks

PYTHON ?= python3
NGSPICE_SCRIPTS ?= /usr/local/share/ngspice/scripts
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all gmid cosim gds picture loop test signoff check clean

all: gmid cosim gds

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

# drawn DAC
gds: build/gds/dac.gds

build/gds/dac.gds: layout/dac.py
	$(PYTHON) layout/dac.py $@

# DAC layout picture for the docs, committed with its generator
picture: build/gds/dac.gds
	$(or $(PYTHON_EXE),python3) layout/picture.py build/gds/dac.gds doc/dac_layout.png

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

# block benches at the crossings of the supply, temperature and passive ranges, outside CI
# CROSSINGS_FLAGS passes more options to signoff sim, such as -j 2 or --out.
.PHONY: crossings
crossings: cosim gds
	signoff sim crossings/narzoom_crossings.toml ota1 ota2 startup comparator dac sar $(CROSSINGS_FLAGS)

clean:
	rm -rf build
