# ----------------------------------------------------------------------------
# config.mk  ORFS design settings for sar_logic on ihp-sg13g2
# ----------------------------------------------------------------------------

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
FLOW_PROJECT    := $(abspath $(FLOW_DESIGN_DIR)/../..)

# ============================================================================
# Design
# ============================================================================

export DESIGN_NAME        = sar_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_PROJECT)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN_DIR)/constraint.sdc

# SDC_FILE is no longer set when POST_CTS_TCL runs, so the script reads the
# constraints again from this name.
export SAR_LOGIC_SDC      = $(SDC_FILE)

# ============================================================================
# Corners
# ============================================================================

# The stock flow repairs one corner only. Both are loaded, so setup and hold
# are repaired against the slow and the fast Liberty together.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ============================================================================
# Floorplan and placement
# ============================================================================

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DESIGN_DIR)/make_tracks.tcl

# ============================================================================
# Clock tree
# ============================================================================

# The Liberty fanout limit of 8 binds the tree too. Leaves are clustered by 8,
# and a buffer is put at every branching point further than 5 um apart,
# because on a die this small the stock tree drives all 16 leaf buffers from
# its root. CTS_ARGS replaces the flow's arguments, so it repeats them.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                            -distance_between_buffers $(CTS_BUF_DISTANCE) \
                            -branching_point_buffers_distance 5

# Timing is repaired in POST_CTS_TCL instead, once the SDC has been read
# again against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DESIGN_DIR)/post_cts.tcl

# ============================================================================
# Routing and fill
# ============================================================================

export FASTROUTE_TCL      = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Decap cells as fill, placed after detailed routing, break the layout rules
# on this platform, so only the plain fillers are used.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
