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
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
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
