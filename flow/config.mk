# Sequencer through the stock sky130hd flow
export DESIGN_NAME = gielift_seq
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(PROJECT_DIR)/rtl/gielift_seq.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# Repair at both corners, not the platform's typical one alone
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SYNTH_ARGS = -noabc
export HOLD_SLACK_MARGIN = 0.1

# The met4 and met5 straps repeat every 27 um, so the core is wide enough for two of each
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5
