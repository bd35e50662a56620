set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2

# Global route is given 30% of met1 and sends the rest up to met3. The pin landings crowd met1, and
# its shorts were most of what detailed route had to repair.
set_global_routing_layer_adjustment met1 0.7

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
