# met1 and met2 carry the cells' pins: push long routes up
set_global_routing_layer_adjustment met1 0.45
set_global_routing_layer_adjustment met2 0.35
set_global_routing_layer_adjustment met3-met5 0.2

set_routing_layers -clock met3-met5
set_routing_layers -signal met1-met5
