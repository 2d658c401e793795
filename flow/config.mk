# Clock generator through the sky130hd flow
export DESIGN_NAME     = clkgen
export DESIGN_NICKNAME = clkgen
export PLATFORM        = sky130hd

export VERILOG_FILES = $(DIGSIEVE_ROOT)/rtl/clkgen.sv
export SDC_FILE      = $(DIGSIEVE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# The phase skew follows the placement of the five phase flops: the reset
# counter of six periods moved it from 10.4 to 57 ps at 40 % and 0.6, and
# these values give 19.6 ps (sweep in the design notes).
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export IO_CONSTRAINTS   = $(DIGSIEVE_ROOT)/flow/io.tcl

# output buffers
# A weak or delay buffer on a phase port turns small differences of wire
# into tens of ps at the slow corner, so every port gets a buf_4.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s*

# timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
export EQUIVALENCE_CHECK  = 0
