# The map timed no path from the Gray count into its synchroniser

Symptom: the first run of `make logic-map` printed no path for the Gray count's max delay, and
the path it then found started at a binary count flop, which the max delay did not name.

Cause: rclk and div_clk were one asynchronous clock group. A clock group is a false path
between the clocks, and a false path outranks a max delay, so the max delay was dropped. Then
the max delay named the Gray flops, but yosys merges the Gray count's top bit with the binary
count's (the two are equal), so that bit's path was left timed on the clocks' periods.

Fix: only rclk to div_clk is false; every path from div_clk into the synchroniser's first stage
is held to 2000 ps, whichever flop drives it.
