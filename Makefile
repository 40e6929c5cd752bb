# kayo build and checks

SHELL := /bin/bash
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# Give the tools a home under build when HOME is unset or empty, because xschem stops without one
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LEAVES := kayo_ladder kayo_slice kayo_clktree kayo_encoder
CELL_NETLISTS := $(LEAVES:%=build/cells/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Run at most four simulations at once. With eight at once on eight cores each one took about
# 1.3 times the CPU time that it takes with four, which would put the sign-off run past its budget.
JOBS := $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

.PHONY: all cells rtl setup setup-plot tt corners mismatch cal crossings test check clean

all: cells rtl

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
