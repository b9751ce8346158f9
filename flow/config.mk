# ------------------------------------------------------------------------------
# config.mk                pc_pulse design settings for the stock flow
# ------------------------------------------------------------------------------
FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)/..)

# ---- design ------------------------------------------------------------------
export DESIGN_NAME        = pc_pulse
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_ROOT)/logic/pc_pulse.sv
export SDC_FILE           = $(FLOW_SOURCES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners -----------------------------------------------------------------
# The stock flow repairs only the corners that it is given, so both are named.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---- floorplan ---------------------------------------------------------------
# The stock grid's TopMetal straps need about 54 um of core each way, so the
# core is 126 sites by 16 rows although the cells fill only half of it. The
# die leaves 17.5 um round it for the supply ring.
export DIE_AREA           = 0 0 96.0 97.2
export CORE_AREA          = 17.76 18.9 78.24 79.38
export PLACE_DENSITY      = 0.6

# ---- clock tree --------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock net too, so no leaf cluster
# may exceed 8 sinks and the root needs buffers along its run.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- routing -----------------------------------------------------------------
# The platform's tracks miss the cell grid, so tracks are made on the site
# pitch, with a lighter layer adjustment for the global router.
export MAKE_TRACKS        = $(FLOW_SOURCES)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_SOURCES)/fastroute.tcl

# Fillers go in after detailed routing, which never saw them. Decap cells carry
# Metal1 inside the row, so only the bare fillers are used.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
