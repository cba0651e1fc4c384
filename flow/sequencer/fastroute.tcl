# ----------------------------------------------------------------------------
# fastroute.tcl  global routing layers and capacity
# ----------------------------------------------------------------------------

# Capacity
# With the denser tracks each layer is derated by 30 %, so the global routes
# leave the detailed router room to fix its violations.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Layers
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
