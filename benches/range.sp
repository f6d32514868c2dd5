* range: the whole transistor deck free-running at one ring code, injection off, the reference held low
.param wire_scale=1
.param bank=0 fine=0
.include $ROOT/blocks/ring.spice
.include $ROOT/blocks/kokinj.spice

* SUPPLY: vdd, or vdd+dv0 stepped to vdd+dv1 at tsupply (20 ps edge) for the supply pushing. A droop of
* the shared supply moves every block's supply and the logic's levels with it.
.param dv0=0 dv1=0 tsupply=1
vsup vsup 0 pwl(0 {vdd+dv0} {tsupply} {vdd+dv0} {tsupply+20p} {vdd+dv1})
* one a block, each through its own ammeter; the ring's (header and ring) is vring_sup
vref_sup vdd_ref  vsup 0
vring_sup vdd_ring vsup 0
vdet_sup vdd_det  vsup 0
vdiv_sup vdd_div  vsup 0
vout_sup vdd_out  vsup 0

* reference held low through a 50 ohm source: no pulse, no smp, the detectors precharged
vrefin ref_src 0 0
rrefin ref_src ref_in 50

xtop ref_in clk_out div_clk early_odd_r early_odd_f early_even_r early_even_f rclk
+ bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ndiv4 ndiv3 ndiv2 ndiv1 ndiv0 inj_en dual w2 w1 w0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ skew7 skew6 skew5 skew4 skew3 skew2 skew1 skew0 oe bias_en
+ vdd_ref vdd_ring vdd_det vdd_div vdd_out 0 kokinj
cload clk_out 0 {20f*cap_scale}

* CONTROLS: the ring's code from bank and fine, divider at 16, injection off, output enabled, each a
* fraction of the supply as the logic drives it
eb6 bank6 0 vsup 0 {floor(bank/64)-2*floor(bank/128)}
eb5 bank5 0 vsup 0 {floor(bank/32)-2*floor(bank/64)}
eb4 bank4 0 vsup 0 {floor(bank/16)-2*floor(bank/32)}
eb3 bank3 0 vsup 0 {floor(bank/8)-2*floor(bank/16)}
eb2 bank2 0 vsup 0 {floor(bank/4)-2*floor(bank/8)}
eb1 bank1 0 vsup 0 {floor(bank/2)-2*floor(bank/4)}
eb0 bank0 0 vsup 0 {bank-2*floor(bank/2)}
ef9 fine9 0 vsup 0 {floor(fine/512)-2*floor(fine/1024)}
ef8 fine8 0 vsup 0 {floor(fine/256)-2*floor(fine/512)}
ef7 fine7 0 vsup 0 {floor(fine/128)-2*floor(fine/256)}
ef6 fine6 0 vsup 0 {floor(fine/64)-2*floor(fine/128)}
ef5 fine5 0 vsup 0 {floor(fine/32)-2*floor(fine/64)}
ef4 fine4 0 vsup 0 {floor(fine/16)-2*floor(fine/32)}
ef3 fine3 0 vsup 0 {floor(fine/8)-2*floor(fine/16)}
ef2 fine2 0 vsup 0 {floor(fine/4)-2*floor(fine/8)}
ef1 fine1 0 vsup 0 {floor(fine/2)-2*floor(fine/4)}
ef0 fine0 0 vsup 0 {fine-2*floor(fine/2)}
en4 ndiv4 0 vsup 0 1
en3 ndiv3 0 vsup 0 0
en2 ndiv2 0 vsup 0 0
en1 ndiv1 0 vsup 0 0
en0 ndiv0 0 vsup 0 0
einj inj_en 0 vsup 0 0
edual dual 0 vsup 0 1
ew2 w2 0 vsup 0 0
ew1 w1 0 vsup 0 1
ew0 w0 0 vsup 0 1
et7 trim7 0 vsup 0 1
et6 trim6 0 vsup 0 0
et5 trim5 0 vsup 0 0
et4 trim4 0 vsup 0 0
et3 trim3 0 vsup 0 0
et2 trim2 0 vsup 0 0
et1 trim1 0 vsup 0 0
et0 trim0 0 vsup 0 0
es7 skew7 0 vsup 0 1
es6 skew6 0 vsup 0 0
es5 skew5 0 vsup 0 0
es4 skew4 0 vsup 0 0
es3 skew3 0 vsup 0 0
es2 skew2 0 vsup 0 0
es1 skew1 0 vsup 0 0
es0 skew0 0 vsup 0 0
eoe oe 0 vsup 0 1
ebias bias_en 0 vsup 0 1

* START: one side of stage 0 low, vring near its working value
.ic v(xtop.p0)=0 v(xtop.n0)={0.9*vdd} v(xtop.vring)={0.88*vdd}
.options method=trap abstol=1e-9 vntol=1e-5
* as in top_static.sp: the default charge tolerance turns the step control off on these small nodes
.options chgtol=1e-17
