# Rawtick build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := rawtick_regulator rawtick_ctat rawtick_opamp rawtick_core rawtick_shifter rawtick_gate
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/rawtick.toml

.PHONY: all netlists sim pick sensor rings test clean
all: netlists sequencer

netlists: $(NETLISTS)

include make/sequencer.mk

# xschem leaves to SPICE subcircuits
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# chip bench at tt
sim: all
	signoff sim $(CONFIG) chip --corner tt --samples 0

# resistor picking: block simulations over temperature, then the sweep
pick: netlists
	tclsh scripts/pick_table.tcl
	tclsh scripts/pick_resistors.tcl

# sensor transfer at its worst corner, sf and -40 C, recorded
sensor: netlists
	tclsh scripts/sensor_corner.tcl sf -40 > runs/sensor_sf_-40.csv.new
	mv runs/sensor_sf_-40.csv.new runs/sensor_sf_-40.csv

# candidate rings alone at every corner and at -40, 27 and 125 C, recorded
rings: netlists
	tclsh scripts/ring_candidates.tcl

test: all
	tclsh tests/pick.test
	tclsh tests/measure.test

clean:
	rm -rf build runs/pick runs/sensor runs/rings
