# Rawtick build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := rawtick_regulator rawtick_ctat rawtick_opamp rawtick_core rawtick_shifter rawtick_gate
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/rawtick.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS := build/layout/rawtick_core.gds
PYTHON_EXE ?= python3
PLOT_PYTHON ?= python3

.PHONY: all netlists layout layout-png plots sim pick sensor rings test clean
all: netlists sequencer layout

netlists: $(NETLISTS)

include make/sequencer.mk

# xschem leaves to SPICE subcircuits
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# core layout, drawn by its Magic script in under a second
layout: $(CORE_GDS)

$(CORE_GDS): layout/rawtick_core.tcl
	@mkdir -p build/layout
	rm -f build/layout/rawtick_core.gds build/layout/rawtick_core.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rawtick_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "layout/rawtick_core.tcl wrote no $@"; exit 1; }

# doc/rawtick_core_layout.png is generated here from the core's GDS
layout-png: $(CORE_GDS)
	$(PYTHON_EXE) scripts/layout_png.py $(CORE_GDS) doc/rawtick_core_layout.png

# the datasheet's plots, from the last whole sign-off run (needs matplotlib)
plots:
	$(PLOT_PYTHON) scripts/datasheet_plots.py build/signoff/rawtick doc

# chip bench at tt
sim: all
	signoff sim $(CONFIG) chip --corner tt --samples 0

# resistor picking: block simulations over temperature, then the sweep
pick: netlists layout
	signoff extract signoff/rawtick_core.toml rawtick_core
	tclsh scripts/pick_table.tcl
	tclsh scripts/pick_resistors.tcl

# sensor transfer at its worst corner, sf and -40 C, recorded
sensor: netlists
	tclsh scripts/sensor_corner.tcl sf -40 > runs/sensor_sf_-40.csv.new
	mv runs/sensor_sf_-40.csv.new runs/sensor_sf_-40.csv

# candidate rings and sensors over the corners, the split by device group and every pair scored by the pick, recorded
rings: netlists
	tclsh scripts/ring_candidates.tcl

test: all
	tclsh tests/pick.test
	tclsh tests/rings.test
	tclsh tests/measure.test
	tclsh tests/model.test

clean:
	rm -rf build runs/pick runs/sensor runs/rings
