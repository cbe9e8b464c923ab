# Leesteer I/Q logic flow settings

export DESIGN_NAME = leesteer_iq_logic
export DESIGN_NICKNAME = leesteer_iq_logic
export PLATFORM = ihp-sg13g2

# Design
export VERILOG_FILES = $(LEESTEER_ROOT)/rtl/leesteer_iq_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LEESTEER_ROOT)/flow/iq_constraint.sdc

# Kit Liberty at the slow and fast corners, synthesis at typical
# The kit's own views are newer than the platform's copies, and the report reads the same files.
LEESTEER_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES = $(LEESTEER_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(LEESTEER_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LEESTEER_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(LEESTEER_ROOT)/flow/make_tracks.tcl

# Clock tree
# Liberty limits every pin to a fanout of 8, the clock tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing and fill
export FASTROUTE_TCL = $(LEESTEER_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
