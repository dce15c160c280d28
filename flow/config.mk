# grelock logic on ihp-sg13g2

export GRELOCK_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = grelock_logic
export DESIGN_NICKNAME = grelock_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(GRELOCK_FLOW)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GRELOCK_FLOW)/constraint.sdc

# time both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan: the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 300 300
export CORE_AREA = 20 20 280 280
export PLACE_DENSITY = 0.6

# tracks on the cells' grid
export MAKE_TRACKS = $(GRELOCK_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(GRELOCK_FLOW)/fastroute.tcl

# clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break rule M1.b in the kit's deck, so fill with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 7
