# ROUTING LAYER ADJUSTMENT
# The platform derates every layer by 20 %, and global route then puts nearly all wire on met1 and
# met2 beside the cells' pins, leaving met3 and met4 under 12 % used. Detailed route's first pass
# then finds about 12,000 violations, most of them met1 shorts, and needs about 85 CPU-minutes to
# clear them. Holding back more of met1 and met2 moves wire up to met3 and met4, and the first
# pass then finds about 6,400 and the whole route takes about 46 CPU-minutes.
set_global_routing_layer_adjustment met1 0.7
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-met5 0.2
