* lockrange: the whole transistor deck at ratio 16, codes held, reference through its source impedance
.param wire_scale=1
.param tedge=100p rsrc=50 tref0=1n
.include $ROOT/blocks/ring.spice
* blocks/kokinj.spice with the divider as its clock input stage alone, which the bench writes into
* each run folder: the tests need its load on p2, not its count
.include kokinj_divider_input.spice

* SUPPLIES, one a block
vref_sup vdd_ref  0 {vdd}
vring_sup vdd_ring 0 {vdd}
vdet_sup vdd_det  0 {vdd}
vdiv_sup vdd_div  0 {vdd}
vout_sup vdd_out  0 {vdd}

* REFERENCE: 250 MHz from 50 ohm with the slowest edges the reference may have
vsrc src 0 pulse(0 {vdd} {tref0} {tedge} {tedge} {2n - tedge} 4n)
rsrc src ref_in {rsrc}

xtop ref_in clk_out div_clk early_odd_r early_odd_f early_even_r early_even_f rclk
+ bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ndiv4 ndiv3 ndiv2 ndiv1 ndiv0 inj_en dual w2 w1 w0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ skew7 skew6 skew5 skew4 skew3 skew2 skew1 skew0 oe bias_en
+ vdd_ref vdd_ring vdd_det vdd_div vdd_out 0 kokinj
* output load: the tile's clock input and its wire
cload clk_out 0 {20f*cap_scale}
* logic inputs: a flop's clock and data gates on each net the logic takes
cl_rclk rclk 0 {0.6f*cap_scale}
cl_div div_clk 0 {0.6f*cap_scale}
cl_eor early_odd_r 0 {0.6f*cap_scale}
cl_eof early_odd_f 0 {0.6f*cap_scale}
cl_eer early_even_r 0 {0.6f*cap_scale}
cl_eef early_even_f 0 {0.6f*cap_scale}

* START: one side of stage 0 low, the ring's supply near its working value
.ic v(xtop.p0)=0 v(xtop.n0)={0.9*vdd} v(xtop.vring)={0.88*vdd}
.options abstol=1e-9 vntol=1e-5 method=trap
* At the default charge tolerance the truncation error never sets the step, which stays at the bench's
* largest: at 3 ps and ss the ring ran 0.007 % slower than with the loop bench's chgtol=1e-17, for 30 %
* less CPU
