# sar_ctrl: ORFS design configuration
# Used by flow/run.sh, which sets BREVE_ROOT (the project's root) and WORK_HOME (build/flow).
export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(BREVE_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BREVE_ROOT)/flow/sar_ctrl.sdc
# SDC_FILE is unset by the CTS step: the post-CTS repair reads it under this name
export BREVE_SDC          = $(BREVE_ROOT)/flow/sar_ctrl.sdc

# Kit Liberty: repair and timing at both ends, synthesis at the slow one
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# Floorplan: a small block; the stock grid's rings need the platform's core margin
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70
# tracks on the cells' grid (0.48 x 0.42 um) and a global-route layer adjustment of 0.3
export MAKE_TRACKS      = $(BREVE_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL    = $(BREVE_ROOT)/flow/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree too, so 47 registers need two levels. Its latency
# counts against the outputs' 0.751 ns clock-to-output: buf_8 stages (0.31 ns at slow, against 0.40 with the
# inferred buf_4)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_8

# Port buffers on the inputs only: each output's load is known (one kit buffer's pin, set_load in the SDC),
# and a buffer there would add its 0.10 ns to the clock-to-output
export BUFFER_PORTS_ARGS = -inputs

# Timing repair after the tree, against the propagated clock (flow/post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BREVE_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.02
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 100

# Fill without decaps, placed before detailed routing (flow/pre_route.tcl)
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(BREVE_ROOT)/flow/pre_route.tcl
