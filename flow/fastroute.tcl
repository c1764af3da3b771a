# Global routing: signals on Metal2 to Metal5 (the platform's range), with 30% of each layer's capacity
# held back (the platform uses 5%) so that detailed routing meets less congestion and ends sooner.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
