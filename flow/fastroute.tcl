# LAYER CAPACITY
# The platform's 0.2 reduction left met3 and met4 nearly empty and met1 and
# met2 at a third. Taking more off met1 and met2 moves the guides up a layer,
# and detailed routing then starts with fewer violations to repair. Beyond
# 0.8 and 0.5 the violations rose again.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.8
set_global_routing_layer_adjustment met2 0.5

# LAYERS
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
