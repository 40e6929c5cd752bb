# kayo build and checks

SHELL := /bin/bash

# A recipe that fails leaves no half-made target, such as a GDS without its EXTBlock
.DELETE_ON_ERROR:
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# Give the tools a home under build when HOME is unset or empty, because xschem stops without one
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# The Python with the klayout module: the machine sets PYTHON_EXE, else the EDA tree's own
PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)
SLICE_GDS := build/layout/kayo_slice.gds
SLICE_MERGED := build/extracted/kayo_slice_merged.spice
LEAVES := kayo_ladder kayo_slice kayo_clktree kayo_encoder
CELL_NETLISTS := $(LEAVES:%=build/cells/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Run one simulation a core, at most eight. With eight at once on eight cores each one took
# about 1.3 times the CPU time that it takes with four, but with the longer calibration bench
# four at once came to an estimated 135 minutes on eight cores, past CI's 120.
JOBS := $(shell n=$$(nproc); echo $$(( n < 8 ? n : 8 )))

.PHONY: all cells rtl gds extracted layout setup setup-plot tt corners mismatch cal crossings deck-cases test check clean

all: cells rtl gds extracted

# Netlist each leaf from its schematic
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/cells $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Compile the calibration logic for co-simulation
rtl: build/rtl/kayo_cal_cosim.vvp

build/rtl/kayo_cal_cosim.vvp: rtl/kayo_cal.sv benches/kayo_cal_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s kayo_cal_cosim -o $@ benches/kayo_cal_cosim.sv rtl/kayo_cal.sv $(STDCELL_VERILOG)/sg13g2_udp.v $(STDCELL_VERILOG)/sg13g2_stdcell.v

# Draw the comparator slice with Magic, add the EXTBlock that Magic leaves out, and picture it
gds: $(SLICE_GDS)

$(SLICE_GDS): layout/kayo_slice.tcl layout/kayo_slice_gds.py
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/kayo_slice.tcl < /dev/null > magic.log 2>&1
	@grep '^kayo_slice:' build/layout/magic.log || { tail -20 build/layout/magic.log; echo "Magic did not finish the slice"; exit 1; }
	$(PYTHON_EXE) layout/kayo_slice_gds.py $@ build/layout/kayo_slice.png

# Couplings under 0.1 fF between nets that are not sensitive go to ground in the simulated
# netlist. On a 150 ns converter window at typical that took 4 % of the CPU time; the decision
# deck's delays at slow_cold moved by at most 1.9 ps and its trip points and the offset deck's
# (tap 8, typical) not at all (layout page, running and checking).
COUPLING_THRESHOLD := 1e-16

# Extract the drawn slice with signoff's Magic run and merge its MIM units and MOS fingers, the
# netlist that every bench simulates in all fifteen positions
extracted: $(SLICE_MERGED)

$(SLICE_MERGED): $(SLICE_GDS) build/cells/kayo_slice.spice tools/merge_units.tcl
	signoff extract -D merged= signoff/kayo_slice.toml kayo_slice
	tclsh tools/merge_units.tcl build/extracted/kayo_slice.spice $@ $(COUPLING_THRESHOLD)

# Check, extract and re-simulate the drawn slice, and keep its picture for the documents
layout: cells gds extracted
	@status=0; signoff run signoff/kayo_slice.toml || status=$$?; \
	cp build/layout/kayo_slice.png doc/plots/kayo_slice_layout.png; \
	exit $$status

# Install the Debian packages that the jobs use: Tcl for the measurements, gnuplot for the plots
setup:
	@bash tools/setup.sh tcl

setup-plot:
	@bash tools/setup.sh tcl gnuplot-nox

# Whole converter at typical, with plots of the ramp and sine codes
# The plots are drawn even when a row fails, and make then stops with signoff's status.
tt: setup-plot all
	@status=0; signoff sim signoff/kayo.toml converter --corner typical || status=$$?; \
	tclsh tools/plot_codes.tcl build/signoff/kayo.sim.converter/spec/converter/typical build/tt || exit 1; \
	exit $$status

# Whole converter at the slow and fast corners, each run's codes and trims kept under build/corners
corners: setup all
	for corner in slow_cold fast_hot; do \
	  signoff sim signoff/kayo.toml converter --corner $$corner || exit 1; \
	  mkdir -p build/corners/$$corner; \
	  cp build/signoff/kayo.sim.converter/spec/converter/$$corner/{codes.txt,trims.txt,run.log} build/corners/$$corner/; \
	done

# Whole converter over three fixed-seed mismatch samples at typical
mismatch: setup all
	signoff sim signoff/kayo.toml converter --corner typical --samples 3

# Trim words and offsets before and after trim at typical
cal: setup all
	signoff sim signoff/kayo.toml calibration --corner typical

# Short benches once at the crossings of the corners, outside CI
crossings: all
	signoff run benches/crossings.toml

# Known cases of the comparator's design decks, outside CI: each patch in a copy must leave its
# deck without a figure
deck-cases: setup all
	tclsh tests/decks/cases.tcl

# Own tests of the measurements and the logic
test: rtl
	tclsh tests/tools/all.tcl
	tclsh tests/logic/run.tcl

# Build from source, run the measurement tests, sign off every configuration, list what is open
# The logic testbench runs once, as the sign-off's logic bench.
check: setup all
	tclsh tests/tools/all.tcl
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
