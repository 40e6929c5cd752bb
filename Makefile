# kayo build and checks

SHELL := /bin/bash
export PDK ?= ihp-sg13g2
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := kayo_ladder kayo_slice kayo_clktree kayo_encoder
CELL_NETLISTS := $(LEAVES:%=build/cells/%.spice)

.PHONY: all cells rtl tt cal check clean

all: cells rtl

# Netlist each leaf from its schematic
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/cells $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

clean:
	rm -rf build
