# Metal2 is left mostly to pin access: with it at 0.3 like the others, detailed route began with over
# 1,400 violations, nearly all on Metal2, and needed twice the time.
set_global_routing_layer_adjustment Metal2 0.8
set_global_routing_layer_adjustment Metal3 0.4
set_global_routing_layer_adjustment Metal4-Metal5 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
