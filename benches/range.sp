* range: the whole transistor deck free-running at one ring code, injection off, the reference held low
.param wire_scale=1
.param bank=0 fine=0
.include $ROOT/blocks/ring.spice
.include $ROOT/blocks/kokinj.spice

* SUPPLIES, one a block; the ring's (header and ring) is vring_sup
vref_sup vdd_ref  0 {vdd}
vring_sup vdd_ring 0 {vdd}
vdet_sup vdd_det  0 {vdd}
vdiv_sup vdd_div  0 {vdd}
vout_sup vdd_out  0 {vdd}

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

* CONTROLS: the ring's code from bank and fine, divider at 16, injection off, output enabled
vb6 bank6 0 {vdd*(floor(bank/64)-2*floor(bank/128))}
vb5 bank5 0 {vdd*(floor(bank/32)-2*floor(bank/64))}
vb4 bank4 0 {vdd*(floor(bank/16)-2*floor(bank/32))}
vb3 bank3 0 {vdd*(floor(bank/8)-2*floor(bank/16))}
vb2 bank2 0 {vdd*(floor(bank/4)-2*floor(bank/8))}
vb1 bank1 0 {vdd*(floor(bank/2)-2*floor(bank/4))}
vb0 bank0 0 {vdd*(bank-2*floor(bank/2))}
vf9 fine9 0 {vdd*(floor(fine/512)-2*floor(fine/1024))}
vf8 fine8 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
vf7 fine7 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
vf6 fine6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
vf5 fine5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vf4 fine4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vf3 fine3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vf2 fine2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf1 fine1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf0 fine0 0 {vdd*(fine-2*floor(fine/2))}
vn4 ndiv4 0 {vdd}
vn3 ndiv3 0 0
vn2 ndiv2 0 0
vn1 ndiv1 0 0
vn0 ndiv0 0 0
vinj inj_en 0 0
vdual dual 0 {vdd}
vw2 w2 0 0
vw1 w1 0 {vdd}
vw0 w0 0 {vdd}
vt7 trim7 0 {vdd}
vt6 trim6 0 0
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vs7 skew7 0 {vdd}
vs6 skew6 0 0
vs5 skew5 0 0
vs4 skew4 0 0
vs3 skew3 0 0
vs2 skew2 0 0
vs1 skew1 0 0
vs0 skew0 0 0
voe oe 0 {vdd}
vbias bias_en 0 {vdd}

* START: one side of stage 0 low, vring near its working value
.ic v(xtop.p0)=0 v(xtop.n0)={0.9*vdd} v(xtop.vring)={0.88*vdd}
.options method=trap abstol=1e-9 vntol=1e-5
* as in top_static.sp: the default charge tolerance turns the step control off on these small nodes
.options chgtol=1e-17
