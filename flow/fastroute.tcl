# Global routing layers and capacity of lane_digital

# Metal 1 carries the cells' pins, so most of it is kept back for pin access, and metal 2 keeps
# more than the platform's 20 % for the same reason.
set_global_routing_layer_adjustment met1 0.7
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-met5 0.2

# clocks on metal 3 and up, as the platform routes them
set_routing_layers -signal met1-met5
set_routing_layers -clock met3-met5
