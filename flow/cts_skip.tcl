# Clock nets left to the router
# The clock net reaches six flops and the clock gate, and GCLK the ENQ latch:
# both within the kit's fanout limit of 8, so neither gets a buffer tree.
set_cts_config -skip_nets [get_nets {clk gclk}]
