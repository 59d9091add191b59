# ==============================================================================================
# config.mk: ms_prbs7 in the kit's stock OpenROAD flow
# ==============================================================================================
export DESIGN_NAME          = ms_prbs7
export DESIGN_NICKNAME      = ms_prbs7
export PLATFORM             = ihp-sg13g2

export VERILOG_FILES        = $(abspath $(DESIGN_DIR)/../../rtl/ms_prbs7.sv)
export SDC_FILE             = $(abspath $(DESIGN_DIR)/constraint.sdc)
export SYNTH_HDL_FRONTEND   = slang

# ---- Corners ----------------------------------------------------------------------------------
export CORNERS              = slow fast

# ---- Floorplan and placement ------------------------------------------------------------------
# The kit's grid needs a core at least 55 um wide for its TopMetal1 straps (PDN-0185), so the
# core is 65 um square although the logic fills a sixth of it.
export DIE_AREA             = 0 0 100 100
export CORE_AREA            = 17.5 17.5 82.5 82.5
export PLACE_DENSITY        = 0.60
export MAKE_TRACKS          = $(DESIGN_DIR)/tracks.tcl

# ---- Clock tree and repair --------------------------------------------------------------------
# The kit's Liberty limits every net to a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE     = 8
export CTS_BUF_DISTANCE     = 100
export HOLD_SLACK_MARGIN    = 0.05

# ---- Routing ----------------------------------------------------------------------------------
export FASTROUTE_TCL        = $(DESIGN_DIR)/fastroute.tcl

# ---- Finishing --------------------------------------------------------------------------------
# Filler only: the kit's decap cells are not clean when placed after detailed routing.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_names.tcl
