# Port front end on the stock ORFS flow

FRONTEND_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FRONTEND_ROOT := $(abspath $(FRONTEND_FLOW)/..)

export DESIGN_NAME = darter_frontend
export PLATFORM    = ihp-sg13g2

# The file is already a netlist of sg13g2 cells, and ngspice simulates the same file, so synthesis is
# skipped and the flow places its instances as written.
export VERILOG_FILES       = $(FRONTEND_ROOT)/rtl/darter_frontend.sv
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE            = $(FRONTEND_FLOW)/darter_frontend.sdc
export FRONTEND_SDC        = $(SDC_FILE)

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
export CORE_MARGIN      = 5
export MAKE_TRACKS      = $(FRONTEND_FLOW)/tracks.tcl
export FASTROUTE_TCL    = $(FRONTEND_FLOW)/fastroute.tcl
export PDN_TCL          = $(FRONTEND_FLOW)/pdn.tcl

# Place the instances as written, the flow's repairs aside. The ports stay unbuffered, as in simulation.
export PRE_FLOORPLAN_TCL    = $(FRONTEND_FLOW)/keep_netlist.tcl
export PRE_GLOBAL_PLACE_TCL = $(FRONTEND_FLOW)/keep_netlist.tcl
export DONT_BUFFER_PORTS    = 1

# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays follow the built tree, so timing repair after CTS runs in the hook, once the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FRONTEND_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05

# CEN gates the clock ahead of the reference register, and report_checks -from the inputs then never ends.
# The stock metrics are skipped, and the final hook writes the slack and violation report instead.
export SKIP_REPORT_METRICS   = 1
export POST_FINAL_REPORT_TCL = $(FRONTEND_FLOW)/final_report.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
