# pulsdm_seq, the wake-up sequencer, through the kit's stock OpenROAD flow (ORFS, sky130hd). Run by
# flow/run_flow.sh, which calls ORFS make with DESIGN_CONFIG=flow/config.mk and WORK_HOME under build/.
# Paths are absolute: ORFS reads this file from its own folder.
PULSDM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PULSDM_ROOT     := $(abspath $(PULSDM_FLOW_DIR)/..)
PULSDM_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = pulsdm_seq
export DESIGN_NICKNAME = pulsdm_seq
export PLATFORM        = sky130hd

# The module as the whole-core decks co-simulate it (N = 8 by its default), read by the slang front end.
export VERILOG_FILES      = $(PULSDM_ROOT)/rtl/pulsdm_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PULSDM_FLOW_DIR)/constraint.sdc

# Six flops and a few gates (about 200 um2 of cells): a 60 um square die, a 40 um core that still holds one
# met4 and one met5 strap of the kit's grid (pitch 27 um), about 15 % used, so placement and routing are quick.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 10.12 10.88 49.68 48.96
export PLACE_DENSITY = 0.35

# Timing repair against both extremes at once (signoff help closing): slow for setup, fast for hold,
# the kit Liberty files that sign-off names for sky130hd. The 5 % derate is set in the SDC.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PULSDM_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PULSDM_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold repaired to 0.1 ns of margin, so the routed, extracted slack stays positive.
export HOLD_SLACK_MARGIN = 0.1
