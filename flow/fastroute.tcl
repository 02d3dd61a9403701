# Global routing layers and capacity

# Global routes may take 30 % of M2 and three quarters of M3 to M7. Detailed routing
# reaches every cell pin through M2, and meets most of its violations there. On the
# ring logic with half of M2 held back, its first pass left 6,065 violations, three
# quarters of them on M2, and the route took 24 minutes (91 CPU minutes on four
# threads). With 70 % held back, global routing moved a third of its M2 demand to M4
# and overflowed nowhere, the first pass left 4,949 violations, and the route took
# 21 minutes (81 CPU minutes), with every slack within 1.1 ps of the other run. The
# layers above M4 stay nearly empty either way.
set_global_routing_layer_adjustment M2 0.7
set_global_routing_layer_adjustment M3-M7 0.25

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
