* driver_load: the whole transistor deck, every code line stepped from an ideal source, injection off
.param wire_scale=1
.include $ROOT/blocks/ring.spice
.include $ROOT/blocks/kokinj.spice

* SUPPLIES, one a block
vref_sup vdd_ref  0 {vdd}
vring_sup vdd_ring 0 {vdd}
vdet_sup vdd_det  0 {vdd}
vdiv_sup vdd_div  0 {vdd}
vout_sup vdd_out  0 {vdd}

* reference held low through a 50 ohm source: no pulse, no smp, whatever inj_en does
vrefin ref_src 0 0
rrefin ref_src ref_in 50

xtop ref_in clk_out div_clk early_odd_r early_odd_f early_even_r early_even_f rclk
+ bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ndiv4 ndiv3 ndiv2 ndiv1 ndiv0 inj_en dual w2 w1 w0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ skew7 skew6 skew5 skew4 skew3 skew2 skew1 skew0 oe bias_en
+ vdd_ref vdd_ring vdd_det vdd_div vdd_out 0 kokinj
cload clk_out 0 {20f*cap_scale}

* LINES: benches/drivers.py adds one source a line, its steps and the charge it gives

* START: one side of stage 0 low, vring near its working value
.ic v(xtop.p0)=0 v(xtop.n0)={0.9*vdd} v(xtop.vring)={0.88*vdd}
.options method=trap abstol=1e-9 vntol=1e-5
* as in top_static.sp: the default charge tolerance turns the step control off on these small nodes
.options chgtol=1e-17
