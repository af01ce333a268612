#==============================================================================
# fastroute.tcl  global routing layers and capacity
#==============================================================================
# Every pin is reached by a Via1 onto Metal2: most of Metal2 is kept for that,
# and vertical wires go up to Metal4.
set_global_routing_layer_adjustment Metal2        0.8
set_global_routing_layer_adjustment Metal3        0.4
set_global_routing_layer_adjustment Metal4-Metal5 0.1
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
