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
* reference: an ideal 250 MHz source with 50 ps edges (a 50 ohm source at 49 % duty stops the
* transient at a reference edge, notes/failures/loop-bench-step-size.md)
vrefin ref_in 0 pulse(0 {vdd} {tref0} {tedge} {tedge} {2n-tedge} 4n)

xtop ref_in clk_out div_clk early rclk
+ bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ndiv4 ndiv3 ndiv2 ndiv1 ndiv0 inj_en w2 w1 w0 trim3 trim2 trim1 trim0 oe bias_en
+ vdd_ref vdd_ring vdd_det vdd_div vdd_out 0 kokinj
cload clk_out 0 {20f*cap_scale}
.options method=trap
