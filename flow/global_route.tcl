# Metal2 and Metal3 carried most of the wire while Metal4 and Metal5 stood nearly empty, and the
# detailed router spent its passes on Metal2 shorts, so the global router sees less of the lower
# pair and more of the upper one.
set_global_routing_layer_adjustment Metal2 0.5
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4 0.1
set_global_routing_layer_adjustment Metal5 0.1
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
