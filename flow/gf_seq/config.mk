# gf_seq on sky130hd, for the stock OpenROAD flow
GF_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
GF_ROOT     := $(abspath $(GF_FLOW_DIR)/../..)
GF_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gf_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(GF_ROOT)/rtl/gf_seq.sv
export SDC_FILE           = $(GF_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC reads the SDC's period as picoseconds: give it in ps, and map for area (60 ns to spare)
export ABC_CLOCK_PERIOD_IN_PS = 62500
export ABC_AREA = 1

# repair corners, sign-off's slow and fast
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(GF_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(GF_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# repair hold 0.1 ns past zero: the flow's parasitics estimate differs from the final extraction
export HOLD_SLACK_MARGIN = 0.1

# one thread
export NUM_CORES = 1
