#-----------------------------------------------------------------------------------------------
# config.mk   trim register in the stock ORFS flow, sky130hd
#-----------------------------------------------------------------------------------------------
# read through DESIGN_CONFIG by the ORFS Makefile
GOSTRIM_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
GOSTRIM_ROOT := $(patsubst %/,%,$(dir $(GOSTRIM_FLOW)))
SC_LIB       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

#---- design ------------------------------------------------------------------------------------
export DESIGN_NAME          = gostrim_trim
export PLATFORM             = sky130hd
export VERILOG_FILES        = $(GOSTRIM_ROOT)/rtl/gostrim_trim.sv
export VERILOG_INCLUDE_DIRS = $(GOSTRIM_ROOT)/rtl
export SDC_FILE             = $(GOSTRIM_FLOW)/constraint.sdc
# Yosys's own Verilog reader rejects return in a function (complement_ok)
export SYNTH_HDL_FRONTEND   = slang

#---- corners -----------------------------------------------------------------------------------
# the flow repairs both, not only its typical Liberty
export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES       = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The flow repairs hold on estimated wires, the check reads the extracted ones: a margin.
export HOLD_SLACK_MARGIN    = 0.15

#---- floorplan ---------------------------------------------------------------------------------
# 202 cells from synthesis (28 flops), 328 with taps, port buffers and repairs, and 55 pins,
# with room for the grid's straps, edges on the site grid
export DIE_AREA             = 0 0 90 90
export CORE_AREA            = 5.52 5.44 84.64 84.32
# spread cells, easy routing
export PLACE_DENSITY        = 0.50

#---- run ---------------------------------------------------------------------------------------
# fixed seed, two cores
export OR_SEED              = 42
export NUM_CORES            = 2
