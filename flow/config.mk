export DESIGN_NAME     = crosstap_shift_register
export DESIGN_NICKNAME = crosstap_shift_register
export PLATFORM        = sky130hd

export VERILOG_FILES = $(CROSSTAP_ROOT)/rtl/crosstap_shift_register.sv
export SDC_FILE      = $(CROSSTAP_ROOT)/flow/crosstap_shift_register.sdc
export CROSSTAP_SDC  = $(SDC_FILE)

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The 16 dfrtp_1 take 400 um2. At 30% the core is about 36 um square, which
# holds the port buffers and the clock tree with room to route, spans the
# 27 um pitch of the met4 and met5 straps, and gives the 19 pins room.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# PORT BUFFERS
# Left to itself the placer buffers every port with clkdlybuf4s15_1, which
# adds 0.6 ns to each q at slow.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# TIMING REPAIR
# The tree is built first, then the SDC is read again with propagated
# clocks and both corners are repaired together.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CROSSTAP_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Single thread, so that the bench keeps to one core.
export NUM_CORES = 1
