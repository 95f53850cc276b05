# pulsdm: netlists, one-bench simulation, tests and sign-off.
#   make netlist            xschem leaves -> build/xschem/<cell>.spice
#   make sim BENCH=dc_track [CORNER=tt]   one bench at one corner through signoff
#   make test               the README's test command: build, pytest, whole sign-off of every configuration
#   make layout             every drawn leaf by its script layout/<cell>.tcl -> build/layout/<cell>.mag, .gds
#   make layout-png         docs/<block>_layout.png of every drawn leaf from its GDS (layout/plot_layout.py)
#   make crossings          each block's shortest bench at the crossing corners (sweeps/crossings.toml; not in CI)
#   make logic, make flow   the sequencer's bench and reset test, its stock OpenROAD flow, by hand
#   make plots              the datasheet's curves: model and wakeup benches through signoff, then docs/plots.py
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES     := pulsdm_bias pulsdm_integ1 pulsdm_integ2 pulsdm_comp pulsdm_clkgen
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
BENCH      ?= dc_track
CORNER     ?= tt
PYTHON     ?= python3
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist rtl sim test pytest signoff clean crossings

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

sim: netlist rtl layout
	signoff sim signoff/pulsdm.toml $(BENCH) --corner $(CORNER)

pytest: netlist rtl layout
	$(PYTHON) -m pytest -q -rxX tests

# Every configuration in signoff/: the drawn leaves, each in its own (integ1, integ2, bias, comp, clkgen: drc, lvs,
# pex, its own row), then the whole modulator (pulsdm.toml). The leaves' runs (a few minutes each, two cores)
# go one after the other beside pulsdm.toml, their output kept in build/signoff_leaves.log and printed after.
# Each verdict is kept; the target fails if any run fails.
LEAF_CONFIGS := integ1 integ2 bias comp clkgen
signoff: netlist rtl layout
	( rc=0; for c in $(LEAF_CONFIGS); do echo "== signoff run signoff/$$c.toml"; \
	    signoff run signoff/$$c.toml -j 2 || rc=1; done; exit $$rc ) > build/signoff_leaves.log 2>&1 & p=$$!; \
	  signoff run signoff/pulsdm.toml; b=$$?; wait $$p; a=$$?; cat build/signoff_leaves.log; \
	  echo "signoff: leaf configurations ($(LEAF_CONFIGS)) exit $$a, pulsdm.toml exit $$b"; test $$a -eq 0 -a $$b -eq 0

test: netlist rtl layout pytest signoff

# Crossing corners (design review: corners beyond the five of sign-off); docs/corners.md keeps the table.
crossings: netlist rtl
	signoff run sweeps/crossings.toml --out build/crossings -j $${CROSSINGS_JOBS:-4} | tee build/crossings.log

clean:
	rm -rf build

# The main job: the whole modulator (transistors, sequencer through d_cosim) at tt on a DC input XDC
# (full-scale units), 512 cycles from READY; prints the bitstream's mean and the tracking error with its run
# folder. It builds what the run needs first: the leaf netlists, the sequencer, every drawn leaf's GDS
# (signoff extracts them); tests/test_make_run.py checks that list against signoff/pulsdm.toml.
XDC ?= 0.3
RUN_OUT := build/run_dc_track
.PHONY: run
run: netlist rtl layout
	@echo "make run: the whole modulator at tt, xdc = $(XDC): 529 clock cycles of the transistor core (drawn leaves"
	@echo "  extracted) with the sequencer through d_cosim; about 10 to 35 minutes on one core, by the machine."
	signoff sim signoff/pulsdm.toml dc_track --corner tt --at xdc=$(XDC) --out $(RUN_OUT) \
	  | tee build/run_dc_track.log
	@log=$$(ls $(RUN_OUT)/spec/dc_track/*/run.log 2>/dev/null | head -1); \
	  test -n "$$log" || { echo "make run: no run.log under $(RUN_OUT)"; exit 1; }; \
	  grep -hE '^(mean_y|track_error|idd_ua) = ' "$$log" || { echo "make run: no figures in $$log"; exit 1; }; \
	  echo "run folder: $$(dirname $$log)"

# Drawn leaves: each painted by its own Magic Tcl script, layout/<cell>.tcl, with the kit-device procedures of
# layout/devices.tcl (a second or so a block). DRAWN lists the leaves drawn so far.
DRAWN      := $(patsubst layout/%.tcl,%,$(wildcard layout/pulsdm_*.tcl))
# The netlists that signoff/pulsdm.toml's benches simulate for its drawn leaves (its [[cell]] extracted keys):
# signoff's own extraction of each (`signoff extract` through the leaf's configuration, capacitance only), with
# the couplings under 0.1 fF between two signal nets folded into each net's capacitance to VSS
# (layout/fold_couplings.py; design notes, "Cost of a clock cycle, fourth look"). Seconds a leaf.
FOLDED     := pulsdm_integ1 pulsdm_integ2 pulsdm_bias pulsdm_comp
# `make gds` draws the GDS alone: signoff extract runs signoff's layout-against-schematic match, so a build that
# must let a layout slip through to signoff's own lvs (integ1.toml's planted fault) stops before it.
.PHONY: layout gds layout-png
gds: $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))
layout: gds $(addprefix build/extracted/,$(addsuffix .folded.spice,$(FOLDED)))

build/layout/%.gds: layout/%.tcl layout/devices.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s build/layout/$*.mag && test -s $@ || { echo "magic wrote no build/layout/$*.mag/.gds"; exit 1; }

build/extracted/%.folded.spice: build/layout/%.gds build/xschem/%.spice layout/fold_couplings.py
	@mkdir -p build/extracted/magic
	signoff extract signoff/$(patsubst pulsdm_%,%,$*).toml $* --to build/extracted/magic --out build/extracted/magic/log_$* \
	  > build/extracted/magic/$*.log 2>&1 || { cat build/extracted/magic/$*.log; exit 1; }
	$(PYTHON) layout/fold_couplings.py build/extracted/magic/$*.spice $@

# The layout picture in docs/ (KLayout's Python module, which $(PYTHON_EXE) has).
layout-png: layout
	for c in $(DRAWN); do $(PYTHON_EXE) layout/plot_layout.py build/layout/$$c.gds docs/$${c#pulsdm_}_layout.png || exit 1; done

# The sequencer by hand (CI runs the same scripts as signoff's command benches logic_bench, logic_reset, flow).
.PHONY: logic flow plots
logic:
	bash benches/logic_bench.sh && bash benches/logic_reset.sh

flow:
	bash flow/run_flow.sh

# The datasheet's curves: the model bench at PLOT_CORNER (the corner of the lowest sndr in the last CI run)
# and the wake-up bench at tt, through signoff, then docs/plots.py writes docs/spectrum.png,
# docs/sndr_vs_amplitude.png and docs/wakeup.png from those runs.
PLOT_CORNER ?= ff_hot
plots: netlist rtl layout
	signoff sim signoff/pulsdm.toml model --corner $(PLOT_CORNER) --out build/plots/model
	signoff sim signoff/pulsdm.toml wakeup --corner tt --out build/plots/wakeup
	$(PYTHON) docs/plots.py build/plots docs $(PLOT_CORNER)
