* top_static: the whole transistor deck with its controls held by sources, no logic
.param wire_scale=1
.param tref0=1n tedge=50p
.include $ROOT/blocks/ring.spice
.include $ROOT/blocks/kokinj.spice

vref_sup vdd_ref  0 {vdd}
vring_sup vdd_ring 0 {vdd}
vdet_sup vdd_det  0 {vdd}
vdiv_sup vdd_div  0 {vdd}
vout_sup vdd_out  0 {vdd}
* reference: 250 MHz at 49 % duty, 50 ps edges, through a 50 ohm source
vrefin ref_src 0 pulse(0 {vdd} {tref0} {tedge} {tedge} {1.96n-tedge} 4n)
rrefin ref_src ref_in 50

xtop ref_in clk_out div_clk early_odd_r early_odd_f early_even_r early_even_f rclk
+ bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ndiv4 ndiv3 ndiv2 ndiv1 ndiv0 inj_en dual w2 w1 w0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ skew7 skew6 skew5 skew4 skew3 skew2 skew1 skew0 oe bias_en
+ vdd_ref vdd_ring vdd_det vdd_div vdd_out 0 kokinj
cload clk_out 0 {20f*cap_scale}
.options method=trap
* The default charge tolerance (1e-14 C) is above every node's charge here (a 1 fF node
* swings 0.7 fC), which turns the truncation-error step control off: the step then crosses
* the reference buffer's 1 to 2 ps output edge whole and the transient stops after it
* (notes/failures/loop-bench-charge-tolerance.md)
.options chgtol=1e-17
