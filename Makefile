# Rawtick build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := rawtick_regulator rawtick_ctat rawtick_opamp rawtick_core rawtick_shifter rawtick_gate
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists
all: netlists

netlists: $(NETLISTS)

# xschem leaves to SPICE subcircuits
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
