#-------------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of mtb_logic
#-------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = mtb_logic
export DESIGN_NICKNAME    = mtb_logic
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../logic/mtb_logic.sv
export SDC_FILE           = $(FLOW_DIR)/mtb_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC sets its period through a variable, which the platform cannot read.
export ABC_CLOCK_PERIOD_IN_PS = 25000

# Corners
# The kit's own Liberty, the revision that the logic bench reads too, in
# place of the platform's older copy.
PDK_ROOT                 ?= /opt/pdk
STDCELL_LIB              := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 20 20 80 80
export PLACE_DENSITY      = 0.60

# Routing
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# Kept cells
# repair_design and repair_timing may remove or resize the delay cells and
# the gate that forms done, so the cells in kept_cells.tcl are marked
# dont_touch after synthesis. global_connect skips dont_touch cells
# (ODB-0383), so the mark is lifted while the grid is built.
export POST_SYNTH_TCL     = $(FLOW_DIR)/dont_touch.tcl
export PRE_PDN_TCL        = $(FLOW_DIR)/pdn_release.tcl
export POST_PDN_TCL       = $(FLOW_DIR)/dont_touch.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_check.tcl

# Clock tree
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.05
