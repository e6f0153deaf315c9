# Rigduo build, benches and checks
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON := build/venv/bin/python
LEAVES := coupler load rf_bias dac5 band_driver
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
BAND ?= n260
CORNER ?= typ
XSCHEM_HOME := $(CURDIR)/build/xschem_home

export PDK := ihp-sg13g2

.PHONY: all netlists venv logic tables sparams beam blocks lut pex datasheet test signoff clean

all: netlists logic tables

# leaf netlists from the schematics
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
		-o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	if grep -qE 'IS MISSING|Symbol not found|^Error' build/netlist/$*.log $@; then \
		cat build/netlist/$*.log; rm -f $@; exit 1; fi
	grep -q '^\.subckt $* ' $@

# python environment
venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r requirements.txt
	touch $@

# beam-state register for d_cosim
logic: build/logic/beam_state.vvp

build/logic/beam_state.vvp: rtl/beam_state.sv benches/beam_state_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -s beam_state_cosim -o $@ benches/beam_state_cosim.sv rtl/beam_state.sv

# typical state table for the compression deck
tables: build/tables/typ_n260.spice

build/tables/typ_n260.spice: $(NETLISTS) build/venv/.done spice/*.spice rfmeas/*.py
	$(PYTHON) benches/state_table.py --corner typ --out build/tables

# 16 Touchstone files of one band at one corner
sparams: $(NETLISTS) build/venv/.done
	$(PYTHON) benches/sparams.py --corner $(CORNER) --band $(BAND) --out build/sparams
	@echo "Touchstone files in build/sparams/$(CORNER)/$(BAND)/"

# whole channel in transient
beam: $(NETLISTS) build/venv/.done build/logic/beam_state.vvp
	$(PYTHON) benches/beam.py --corner $(CORNER) --out build/beam

# block benches of the design review, results in build/blocks/
blocks: $(NETLISTS) build/venv/.done
	$(PYTHON) benches/cv_step.py --jobs 4
	$(PYTHON) benches/load_coverage.py --jobs 4
	$(PYTHON) benches/coupler_check.py
	$(PYTHON) benches/bias_loop.py --jobs 3
	mkdir -p build/blocks/leaf_checks
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/leaf_checks/
	echo "set num_threads=1" >> build/blocks/leaf_checks/.spiceinit
	cd build/blocks/leaf_checks && for deck in dac5_check band_driver_check; do \
		ngspice -b $(CURDIR)/benches/$$deck.sp > $$deck.log 2>&1 || { cat $$deck.log; exit 1; }; \
		grep -E '^[a-z_0-9]+ += ' $$deck.log | tee $$deck.txt; done

test: build/venv/.done
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/rigduo.toml

lut pex datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 2

clean:
	rm -rf build
