export DESIGN_NAME = cmp_ctrl
export PLATFORM = ihp-sg13g2

FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_SOURCES)/../rtl/cmp_ctrl.sv
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
# The cells take about 4,200 um2 with the calibration, about 40% of the core. The core must also
# stay wider than 54 um, which the kit's power grid wants for its TopMetal1 straps, or the flow
# stops at PDN-0185.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# CLOCK TREE AND REPAIR
# Liberty's fanout limit of 8 binds the clock tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export MAKE_TRACKS = $(FLOW_SOURCES)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# FILL
# The platform's default fill list holds decap cells, which are left out here.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
