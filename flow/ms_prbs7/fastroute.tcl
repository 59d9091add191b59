# ==============================================================================================
# fastroute.tcl: global routing layers and capacity
# ==============================================================================================
# 30% of each layer's capacity held back from global routing (the kit's own script holds back 5%)
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
