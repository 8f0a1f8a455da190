# Conversion control on sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = row_ctrl
export PLATFORM    = sky130hd

# Columns of the row, given on the command line
ROW_COLUMNS ?= 1

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/row_ctrl.sv
export VERILOG_TOP_PARAMS = N $(ROW_COLUMNS)
export VERILOG_DEFINES = -D OPENROAD_CLKGATE
export SDC_FILE      = $(PROJECT_ROOT)/flow/row_ctrl.sdc

# The flow reads the SDC's period as picoseconds, so give ABC the real
# 1 us, and map for area because every path has hundreds of ns of slack.
export ABC_CLOCK_PERIOD_IN_PS = 1000000
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.70

# Build the tree from clkbuf_2 and leave out dummy loads. The stock tree of
# clkbuf_16 and balancing inverters took 2 uW at 1 MHz, more than the
# registers that it drives. Leave out the insertion delay too, which delays
# the free-running registers to match the clock gates with buffers that
# switch every cycle (0.3 uW in a row of four). Hold repair takes up the skew.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
	-buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2 \
	-dont_use_dummy_load -no_insertion_delay

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Port delays count from the built tree, so the SDC is read again after
# clock tree synthesis and timing is repaired there instead.
export SKIP_CTS_REPAIR_TIMING = 1
export ROW_CTRL_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
