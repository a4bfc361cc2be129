HORLUX_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
HORLUX_KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = horlux_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HORLUX_FLOW)../horlux_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HORLUX_FLOW)horlux_ctrl.sdc

# corners
# The kit's own Liberty is taken, not the platform's older copy.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HORLUX_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(HORLUX_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(HORLUX_KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The stock power grid's TopMetal2 stripes need a core at least 54 um wide.
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.7
export MAKE_TRACKS = $(HORLUX_FLOW)tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# route
export FASTROUTE_TCL = $(HORLUX_FLOW)fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# report
export POST_FINAL_REPORT_TCL = $(HORLUX_FLOW)corners.tcl
