# ----------------------------------------------------------------------------
# post_cts.tcl  timing repair against the built clock tree
# ----------------------------------------------------------------------------

# The SDC is read again with the tree marked as built, so its clock is
# propagated before setup and hold are repaired at both corners.
set ::clock_tree_built 1
read_sdc $::env(SAR_LOGIC_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
