# Global routing: the platform's fastroute.tcl with a layer adjustment of 0.3 instead of 0.05, so that
# the global router leaves the detailed router 30% of each layer's tracks free (the tool notes, "The
# logic's OpenROAD flow on SG13G2": with the tracks of make_tracks.tcl, routing 15 min instead of 49,
# 0 route and 0 antenna violations either way).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
