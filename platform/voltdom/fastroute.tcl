# voltdom global-routing layers for ORFS (FASTROUTE_TCL): signals and clock between MIN_*_ROUTING_LAYER and
# MAX_ROUTING_LAYER (config.mk: met2..met4), with a fifth of each layer's tracks held back for the detailed router.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
