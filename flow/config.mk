export DESIGN_NAME = babrix_amo
export PLATFORM    = sky130hd

export BABRIX_FLOW = $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(BABRIX_FLOW)/../rtl/babrix_amo.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BABRIX_FLOW)/constraint.sdc

# the flow unsets SDC_FILE before the post-tree repair reads it again
export BABRIX_SDC = $(SDC_FILE)

# At 1.60 V the cold slow view is slower than the hot one on this logic, so it stands for the slow
# end of -40 to 85 C. The kit's fastest view is at 1.95 V, just under the 1.98 V limit.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.45
export IO_CONSTRAINTS = $(BABRIX_FLOW)/pins.tcl

# the default port buffer is a delay cell (clkdlybuf4s15_1), which gives the selects slow edges
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# repair
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BABRIX_FLOW)/post_cts.tcl

# conb_1 keeps its neighbours clear at every legalisation
export PRE_DETAIL_PLACE_TCL = $(BABRIX_FLOW)/padding.tcl
export PRE_CTS_TCL = $(BABRIX_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BABRIX_FLOW)/padding.tcl
