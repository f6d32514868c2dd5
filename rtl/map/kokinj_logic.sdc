# THE REFERENCE AND THE DIVIDER'S OUTPUT
create_clock -name rclk -period 4000 [get_ports rclk]
create_clock -name div_clk -period 2000 [get_ports div_clk]

# asynchronous: nothing crosses from rclk to div_clk, and from div_clk to rclk only the Gray
# count, which the max delay below takes out of the clocks' relation
set_false_path -from [get_clocks rclk] -to [get_clocks div_clk]

# the Gray count changes one bit an edge: its bits reach the synchroniser within a div_clk period
set_max_delay 2000 -from [get_clocks div_clk] -to [get_cells {u_gray_sync.meta*}]

# the detector signs and the reset pass two-flop synchronisers
set_false_path -from [get_ports {early_odd_r early_odd_f early_even_r early_even_f}]
set_false_path -from [get_ports rst_n]
