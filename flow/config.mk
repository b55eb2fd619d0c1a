# SAR logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = burdenlog_sar
export PLATFORM = sky130hd

# Keep every result out of the sources
export WORK_HOME ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR)/orfs,$(PROJECT_ROOT)/build/flow/orfs)

# Read the SystemVerilog with read_slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/burdenlog_sar.sv
export SDC_FILE = $(FLOW_DIR)/burdenlog_sar.sdc

# Time and repair at both extremes
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Fixed floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80

# Fixed router seed
export OR_SEED = 7
