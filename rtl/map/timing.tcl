set out $::env(LOGIC_MAP_OUT)
foreach lib [glob $out/lib/*.lib] { read_liberty $lib }
read_verilog $out/kokinj_logic.v
link_design kokinj_logic
read_sdc [file join [file dirname [info script]] kokinj_logic.sdc]

proc worst {label from to} {
  set ends [find_timing_paths -path_delay max -from $from -to $to -group_path_count 1]
  if {![llength $ends]} { puts [format "%-38s no path" $label]; return }
  set end [lindex $ends 0]
  set arrival [get_property [lindex [get_property $end points] end] arrival]
  puts [format "%-38s %7.0f ps  slack %7.0f ps  %s -> %s" $label $arrival \
          [get_property $end slack] [get_full_name [get_property $end startpoint]] \
          [get_full_name [get_property $end endpoint]]]
}

# data pins of the flip-flops: D, apart from the asynchronous set and reset
set flops [all_registers -cells]
set d_rclk [get_pins -of_objects [all_registers -cells -clock rclk] -filter "name == D"]
set d_div  [get_pins -of_objects [all_registers -cells -clock div_clk] -filter "name == D"]

puts "WORST PATHS, SLOW LIBRARY, NO PLACEMENT"
worst "rclk (4000 ps)" [get_clocks rclk] $d_rclk
foreach block {u_track u_band u_lock u_seq u_regs u_search} {
  worst "  into $block" [get_clocks rclk] [get_pins -of_objects [get_cells $block.*] -filter "name == D"]
}
worst "div_clk (2000 ps)" [get_clocks div_clk] $d_div
worst "Gray count (max delay 2000 ps)" [get_clocks div_clk] $d_rclk
worst "reset release (recovery, unbuffered)" [get_clocks rclk] \
      [get_pins -of_objects $flops -filter "name == RESETN || name == SETN"]
puts "COUNTS"
puts "cells [llength [get_cells *]]"
puts "flip-flops [llength $flops]"
