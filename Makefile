# narzoom build and checks

PYTHON ?= python3
NGSPICE_SCRIPTS ?= /usr/local/share/ngspice/scripts
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all gmid cosim model gds picture flow controller-picture loop test signoff check clean

all: gmid cosim model gds

# sizing tables
gmid: build/gmid/nfet_01v8.csv

build/gmid/nfet_01v8.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py build/gmid

# controller for d_cosim
# ngspice's shim shifts a 32-bit int for each port bit, which breaks bits 31 and up of the
# 50-bit output vector, so the build uses a copy of the shim with 64-bit shifts.
cosim: build/cosim/narzoom_cosim.so

build/cosim/narzoom_cosim.so: rtl/narzoom_cosim.v rtl/narzoom_ctrl.sv rtl/narzoom_loop.svh
	rm -rf build/cosim
	mkdir -p build/cosim/shim
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp > build/cosim/shim/verilator_shim.cpp
	ln -s $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(NGSPICE_SCRIPTS)/src/ngspice build/cosim/shim/
	echo "set sourcepath = ( $(CURDIR)/build/cosim/shim \$$sourcepath )" > build/cosim/.spiceinit
	cd build/cosim && ngspice vlnggen -- -I../../rtl --top-module narzoom_cosim ../../rtl/narzoom_cosim.v ../../rtl/narzoom_ctrl.sv
	test -f $@

# real-number model with the controller, under Verilator
model: build/model/narzoom_run

build/model/narzoom_run: model/narzoom_run.sv model/narzoom_model.sv rtl/narzoom_ctrl.sv rtl/narzoom_loop.svh
	rm -rf build/model
	mkdir -p build/model
	verilator --binary --timing --timescale 1ns/1ps --build-jobs 1 -Wno-fatal -Irtl --top-module narzoom_run \
		--Mdir build/model/obj model/narzoom_run.sv model/narzoom_model.sv rtl/narzoom_ctrl.sv > /dev/null
	cp build/model/obj/Vnarzoom_run $@

# drawn DAC, comparator and both integrators
gds: build/gds/dac.gds build/gds/comparator.gds build/gds/integrator1.gds build/gds/integrator2.gds

build/gds/dac.gds: layout/dac.py layout/drawing.py
	$(PYTHON) layout/dac.py $@

build/gds/comparator.gds: layout/comparator.py layout/drawing.py
	$(PYTHON) layout/comparator.py $@

build/gds/integrator1.gds: layout/integrator1.py layout/ota.py layout/drawing.py
	$(PYTHON) layout/integrator1.py $@

build/gds/integrator2.gds: layout/integrator2.py layout/ota.py layout/drawing.py
	$(PYTHON) layout/integrator2.py $@

# layout pictures for the docs, committed with their generator
picture: build/gds/dac.gds build/gds/comparator.gds build/gds/integrator1.gds build/gds/integrator2.gds
	$(or $(PYTHON_EXE),python3) layout/picture.py build/gds/dac.gds doc/dac_layout.png
	$(or $(PYTHON_EXE),python3) layout/picture.py build/gds/comparator.gds doc/comparator_layout.png
	$(or $(PYTHON_EXE),python3) layout/picture.py build/gds/integrator1.gds doc/integrator1_layout.png
	$(or $(PYTHON_EXE),python3) layout/picture.py build/gds/integrator2.gds doc/integrator2_layout.png

# controller through the stock OpenROAD flow
flow: build/flow/results/sky130hd/narzoom_ctrl/base/6_final.gds

build/flow/results/sky130hd/narzoom_ctrl/base/6_final.gds: flow/run.sh flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/padding.tcl rtl/narzoom_ctrl.sv rtl/narzoom_loop.svh
	flow/run.sh build/flow

# controller layout picture for the datasheet, committed with its generator
controller-picture: build/flow/results/sky130hd/narzoom_ctrl/base/6_final.gds
	$(or $(PYTHON_EXE),python3) layout/controller_picture.py $< doc/controller_layout.png

# datasheet plots from a sign-off run, committed with their generator
# PLOT_RUN is the run's output folder and PLOT_LABEL names the run in the titles.
PLOT_RUN ?= build/signoff/narzoom
PLOT_LABEL ?= signoff run
.PHONY: plots
plots: model
	$(PYTHON) doc/plots.py $(PLOT_RUN) "$(PLOT_LABEL)"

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

# one conversion on the model with ideal parameters, such as make convert VIN=0.25
# PARAMS names a parameter file, and STATIC=1 holds dem_en low.
VIN ?= 0.0
.PHONY: convert
convert: model
	@$(PYTHON) benches/quick_convert.py $(VIN) $(if $(PARAMS),--params $(PARAMS)) $(if $(STATIC),--static)

# long model records, the transistor conversion at +1.19 V and the edge input unchopped, outside CI
# RECORDS_FLAGS passes more options to signoff sim, such as --corner tt or --out.
.PHONY: records
records: cosim model gds
	signoff sim records/narzoom_records.toml records over_range unchopped $(RECORDS_FLAGS)

# block benches at the crossings of the supply, temperature and passive ranges, outside CI
# CROSSINGS_FLAGS passes more options to signoff sim, such as -j 2 or --out.
.PHONY: crossings
crossings: cosim gds
	signoff sim crossings/narzoom_crossings.toml ota1 ota2 startup comparator dac sar $(CROSSINGS_FLAGS)

clean:
	rm -rf build
