# ----------------------------------------------------------------------------
# fastroute.tcl  global routing layers and adjustment
# ----------------------------------------------------------------------------

# A layer adjustment of 0.3 instead of the platform's 0.05 leaves the detailed
# router room on the cell grid tracks.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
