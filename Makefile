# Rigduo build, benches and checks
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON := build/venv/bin/python
LEAVES := coupler load rf_bias dac5 band_driver
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
LEAF_CHECKS := build/blocks/leaf_checks/band_driver_check.txt
BAND ?=
CORNER ?= typ
XSCHEM_HOME := $(CURDIR)/build/xschem_home
KIT := $(PDK_ROOT)/ihp-sg13g2
SIGNOFF := signoff
EXTRACTED := build/extracted/load_pair.spice

export PDK := ihp-sg13g2

# a failed recipe must not leave its target behind for the next run to trust
.DELETE_ON_ERROR:

.PHONY: all netlists venv logic flow tables layout sparams beam blocks lut pex control_step datasheet test signoff clean kit

all: netlists logic layout

# every rule that reads the kit waits on this check
kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set, so the ihp-sg13g2 kit cannot be found" >&2; exit 1; }
	@test -d "$(KIT)" || { echo "make: no ihp-sg13g2 kit in PDK_ROOT ($(PDK_ROOT))" >&2; exit 1; }

# leaf netlists from the schematics
netlists: $(NETLISTS)

# xschem writes to a .part file, which becomes the netlist only after the checks
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym) | kit
	rm -f $@ $@.part
	mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
		-o build/netlist -N $*.spice.part $< > build/netlist/$*.log 2>&1 \
		|| { cat build/netlist/$*.log; rm -f $@.part; exit 1; }
	if grep -qE 'IS MISSING|Symbol not found|^Error' build/netlist/$*.log $@.part \
		|| ! grep -q '^\.subckt $* ' $@.part; then \
		cat build/netlist/$*.log; rm -f $@.part; exit 1; fi
	mv $@.part $@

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

# beam_state through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	python3 benches/flow.py --out build/flow

# typical state table for the compression deck
tables: build/tables/typ_n260.spice

build/tables/typ_n260.spice: $(NETLISTS) build/venv/.done spice/*.spice rfmeas/*.py | kit
	$(PYTHON) benches/state_table.py --corner typ --out build/tables

# 16 Touchstone files per band at one corner, both bands unless BAND names one
sparams: $(NETLISTS) $(EXTRACTED) build/venv/.done | kit
	$(PYTHON) benches/sparams.py --corner $(CORNER) $(if $(BAND),--band $(BAND)) --out build/sparams
	@echo "Touchstone files in $(foreach band,$(or $(BAND),n261 n260),build/sparams/$(CORNER)/$(band)/)"

# whole channel in transient
beam: $(NETLISTS) $(EXTRACTED) build/venv/.done build/logic/beam_state.vvp | kit
	$(PYTHON) benches/beam.py --corner $(CORNER) --out build/beam

# block benches of the design review, results in build/blocks/
blocks: $(NETLISTS) build/venv/.done $(LEAF_CHECKS) | kit
	$(PYTHON) benches/unit_cell.py
	$(PYTHON) benches/dac5_check.py --jobs 2
	$(PYTHON) benches/cv_step.py --jobs 2
	$(PYTHON) benches/load_coverage.py --jobs 2
	$(PYTHON) benches/coupler_check.py
	$(PYTHON) benches/bias_loop.py --jobs 2

# band_driver deck, run from benches/ with the kit's init file of leaf_checks
build/blocks/leaf_checks/.spiceinit: | kit
	mkdir -p $(@D)
	cp $(KIT)/libs.tech/ngspice/.spiceinit $@
	echo "set num_threads=1" >> $@

build/blocks/leaf_checks/%.txt: benches/%.sp $(NETLISTS) build/venv/.done build/blocks/leaf_checks/.spiceinit | kit
	SPICE_USERINIT_DIR=$(CURDIR)/$(@D) $(PYTHON) -m rfmeas.runner $< --log $(@D)/$*.log
	grep -E '^[a-z_0-9]+ += ' $(@D)/$*.log > $@
	cat $@

test: build/venv/.done
	$(PYTHON) -m pytest -q tests

signoff: all | kit
	signoff run signoff/rigduo.toml

# load_pair drawn in Magic, and its 39 GHz states on the extraction
build/mag/load_pair.gds: mag/load_pair.tcl | kit
	mkdir -p build/mag
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc mag/load_pair.tcl \
		< /dev/null > build/mag/load_pair.log 2>&1
	if grep -q '^Error' build/mag/load_pair.log || ! test -s $@; then cat build/mag/load_pair.log; rm -f $@; exit 1; fi

layout: build/mag/load_pair.gds

# extracted load pair, the netlist that the sign-off simulates
# signoff extract may fail after writing part of the netlist, or leave an older one in place, so
# the recipe removes it on every failure and checks that a netlist was written.
$(EXTRACTED): build/mag/load_pair.gds build/netlist/load.spice build/netlist/rf_bias.spice spice/load_pair.spice \
		signoff/load_pair.toml | kit
	rm -f $@
	$(SIGNOFF) extract signoff/load_pair.toml load_pair \
		|| { echo "make: signoff extract of load_pair failed" >&2; rm -f $@; exit 1; }
	test -s $@ || { echo "make: signoff extract wrote no $@" >&2; rm -f $@; exit 1; }

pex: $(NETLISTS) $(EXTRACTED) build/venv/.done | kit
	$(PYTHON) benches/pex.py

# largest DAC step without a carrier, on the extracted load pair
control_step: $(NETLISTS) $(EXTRACTED) build/venv/.done | kit
	$(PYTHON) benches/control_step.py --corner $(CORNER)

# state table searched on the model, as a readable table and the register's load file
lut: $(NETLISTS) $(EXTRACTED) build/venv/.done | kit
	$(PYTHON) benches/lut.py --corner $(CORNER) $(if $(BAND),--band $(BAND)) --out build/lut

# datasheet from the sign-off run, which is made first when there is none
datasheet: build/venv/.done
	if ! test -f build/signoff/rigduo/report.json; then $(MAKE) signoff; fi
	$(PYTHON) doc/datasheet.py $(if $(RUN),--run "$(RUN)")

clean:
	rm -rf build
