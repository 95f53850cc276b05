# pulsdm: netlists, one-bench simulation, tests and sign-off.
#   make netlist            xschem leaves -> build/xschem/<cell>.spice
#   make sim BENCH=dc_track [CORNER=tt]   one bench at one corner through signoff
#   make test               the README's test command: build, pytest, whole sign-off
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES     := pulsdm_bias pulsdm_integ1 pulsdm_integ2 pulsdm_comp pulsdm_clkgen
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
BENCH      ?= dc_track
CORNER     ?= tt
PYTHON     ?= python3

.PHONY: all netlist rtl sim test pytest signoff clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem needs $HOME/.xschem to exist (CI's HOME is empty) and 'set undo_type memory' when runs start together.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "netlist $@ has no .subckt $*"; exit 1; }

# The wake-up sequencer compiled for ngspice's d_cosim (Icarus back end).
rtl: build/rtl/pulsdm_seq.vvp

build/rtl/pulsdm_seq.vvp: rtl/pulsdm_seq.sv rtl/pulsdm_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s pulsdm_seq_cosim rtl/pulsdm_seq_cosim.sv rtl/pulsdm_seq.sv

sim: netlist rtl
	signoff sim signoff/pulsdm.toml $(BENCH) --corner $(CORNER)

pytest: netlist rtl
	$(PYTHON) -m pytest -q tests

signoff: netlist rtl
	signoff run signoff/pulsdm.toml

test: netlist rtl pytest signoff

clean:
	rm -rf build

# The main job: the whole modulator (transistors, sequencer through d_cosim) at tt on a DC input XDC
# (full-scale units), 512 cycles from READY; prints the bitstream's mean and the tracking error.
XDC ?= 0.3
.PHONY: run
run: netlist rtl
	signoff sim signoff/pulsdm.toml dc_track --corner tt --at xdc=$(XDC) --out build/run_dc_track \
	  | tee build/run_dc_track.log
	@grep -hE '^(mean_y|track_error|idd_ua) = ' build/run_dc_track/spec/dc_track/*/run.log
