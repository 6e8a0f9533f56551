export DESIGN_NAME = snoramp_control
export PLATFORM    = ihp-sg13g2

# SOURCES
# Paths count from this folder, so the flow runs from any work folder.
export SNORAMP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export SNORAMP_ROOT := $(abspath $(SNORAMP_FLOW)/..)

export VERILOG_FILES = $(SNORAMP_ROOT)/rtl/snoramp_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SNORAMP_FLOW)/constraint.sdc

# The flow unsets SDC_FILE before the tree is built, so the hook after it reads this one.
export SNORAMP_CONSTRAINTS = $(SNORAMP_FLOW)/constraint.sdc

# CORNERS
# The stock flow repairs one corner unless it is given both. Repair runs on estimated
# parasitics, so it aims past zero.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# FLOORPLAN
# The power ring needs a core of 100 um or more, 20 um inside the die. The core's corner
# sits on the site pitch (0.48 um) and the row height (3.78 um), and it is 27 rows high.
export DIE_AREA  = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export PLACE_DENSITY = 0.4

# The platform's tracks miss the cells' grid. Ours follow the site pitch across and the
# 0.42 um pin pitch up, on Metal1 to Metal5.
export MAKE_TRACKS = $(SNORAMP_FLOW)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too. Timing is repaired after the tree, at
# both corners, in the hook.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SNORAMP_FLOW)/post_cts.tcl

# ROUTING
# Global routing takes 30% off each layer's capacity, against the platform's 5%.
export FASTROUTE_TCL = $(SNORAMP_FLOW)/fastroute.tcl
export OR_SEED = 1

# Decap cells placed after routing break rule M1.b, so only fill cells fill the rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
