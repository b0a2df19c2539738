# ORFS design configuration of the calibration logic (make flow)

export DESIGN_NAME = helka_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/helka_cal.sv
export SDC_FILE = $(DESIGN_DIR)/helka_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# clock tree
# The Liberty fanout limit of 8 binds the clock tree too, so leaves take 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# routing and fill
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
# Decap cells break the kit's rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# fixed seed of the detailed router, the only random step
export OR_SEED = 1
