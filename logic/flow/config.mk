# trim_sar on sky130_fd_sc_hd through the stock OpenROAD-flow-scripts flow (platform sky130hd).
# Read by $FLOW_HOME's Makefile as DESIGN_CONFIG; logic/flow/flow.sh passes it and puts the work
# under build/flow. Paths count from this file's folder, so a copy of the project runs its own.
SAR_FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM        = sky130hd

# SystemVerilog through yosys's built-in slang reader; SETTLE keeps the product's default (5)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(SAR_FLOW_DIR)/../trim_sar.sv
export SDC_FILE           = $(SAR_FLOW_DIR)/constraint.sdc

# Timing at the two Liberty corners that bound VIN (1.6 to 1.8 V) and 0 to 85 C: slow
# ss_100C_1v60 and fast ff_n40C_1v95; the flow repairs setup and hold at both.
SAR_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SAR_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repaired to 0.1 ns past zero, over the SDC's 5 % derate, so the routed result keeps a margin
export HOLD_SLACK_MARGIN = 0.1

# About 20 flip-flops and 60 gates: a 50 x 50 um core leaves room for the tap cells, one met4 and
# one met5 stripe of the stock power grid (pitch 27 um) and the hold buffers.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60

# The machine is shared: two threads
export NUM_CORES = 2
