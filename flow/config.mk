# ============================================================================
# config.mk  Cedrin logic in the stock OpenROAD flow
# ============================================================================

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = cedrin_ctrl
export DESIGN_NICKNAME    = cedrin_ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(DESIGN_DIR)/../rtl/, \
                              cedrin_pkg.sv cedrin_reg.sv cedrin_sync.sv \
                              cedrin_reset_sync.sv cedrin_add.sv cedrin_ones.sv \
                              cedrin_loop.sv cedrin_ctrl.sv)
export SDC_FILE           = $(DESIGN_DIR)/cedrin_ctrl.sdc

# The analog blocks use the low-threshold cells, so the logic does too
export ASAP7_USE_VT       = LVT

# No full-adder extraction: the kit's adder cells fixed the decoder's tree
# and the prefix adders of the PI update into ripple chains that ABC cannot
# rebalance (1.82 ns against 0.69 ns of negative slack at the slow corner
# before placement, note "Flow: half-cycle paths from the TDC sample miss
# the DIV low time"). ABC's area script then keeps the cell count down,
# 11% less area for 0.13 ns of the 0.74 ns margin before placement.
export ADDER_MAP_FILE     =
export ABC_AREA           = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Synthesis maps at the slow corner. Every repair after it sees both
# Liberty corners, so hold is fixed where it is tightest.

export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 45
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# Two sites of padding each side leave the router's pin access to itself:
# detailed routing then needs one pass fewer (note "Flow bench over its CPU
# budget", section 5)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# ps, as the kit's Liberty
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# Repair works on the worst endpoints first and stops after the worst 5%,
# which bounds its run time while half-cycle paths fail by nanoseconds.
export TNS_END_PERCENT    = 5
export SKIP_LAST_GASP     = 1
