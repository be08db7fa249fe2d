# ============================================================================
# config.mk  ORFS design configuration of the trim register
# ============================================================================
# MFE_ROOT (the project) and MFE_WORK (the run folder) come from flow.sh.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = mfe_ctrl
export DESIGN_NICKNAME = mfe_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(MFE_ROOT)/logic/mfe_ctrl.sv
export SDC_FILE      = $(MFE_WORK)/mfe_ctrl.sdc

# corners, from the kit
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# floorplan
# The power ring needs a core of at least 100 um with 20 um of die around
# it, far more area than the few cells of this block take.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# The platform's tracks miss the cell grid. Tracks on the cell pitches
# replace them, and global routing gets a layer adjustment of 0.3.
export MAKE_TRACKS   = $(MFE_ROOT)/logic/flow/tracks.tcl
export FASTROUTE_TCL = $(MFE_ROOT)/logic/flow/fastroute.tcl

# clock tree, within the fanout limit of 8
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
