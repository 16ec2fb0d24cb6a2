# Global routing layers
# met1 keeps 40 % of its tracks, because its wires crowd the access stubs of the cells' li1 pins.
# The horizontal wires go up to met3 instead, which was nearly empty.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1 0.6

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
