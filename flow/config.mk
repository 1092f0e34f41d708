# ORFS configuration of kt_ctrl with kt_bist on ihp-sg13g2

export DESIGN_NAME = kt_ctrl
export PLATFORM = ihp-sg13g2

# run_flow.py copies this folder and the RTL into the run folder
export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/rtl/kt_ctrl.sv $(FLOW_DIR)/rtl/kt_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/kt_ctrl.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty limits every net to a fanout of 8, the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# Setup is repaired to 0.3 ns so that the resizer sizes up the flops and port
# buffers on the core outputs. It warns RSZ-0062 where a path stays under that
# margin, and only the slack itself is judged.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3
export TNS_END_PERCENT = 100

# Decap cells placed by the filler break rule M1.b, so fill with filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
