* kokinj loop: the whole transistor deck, its logic through d_cosim, warm-started
.param wire_scale=1
.param tref0=1n tedge=50p
.include $ROOT/blocks/ring.spice
.include $ROOT/blocks/kokinj.spice

* supplies, one a block for power apart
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
* the output buffer's load: 20 fF (its 1 fF of wire is in the block)
cload clk_out 0 {20f*cap_scale}
* a start for the ring: one side of stage 0 low (the ring is off until bias_en rises)
.ic v(xtop.p0)=0 v(xtop.n0)={vdd}

* LOGIC (regport.txt and the compiled logic come from benches/loop_run.py)
abridge_in [rclk div_clk early_odd_r early_odd_f early_even_r early_even_f]
+ [d_rclk d_div_clk d_early_odd_r d_early_odd_f d_early_even_r d_early_even_f] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
aregport [d_rst_n d_we d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0
+ d_d15 d_d14 d_d13 d_d12 d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0] regport
.model regport d_source(input_file="regport.txt")
alogic [d_rclk d_rst_n d_div_clk d_early_odd_r d_early_odd_f d_early_even_r d_early_even_f d_we d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0
+ d_d15 d_d14 d_d13 d_d12 d_d11 d_d10 d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0]
+ [d_bank6 d_bank5 d_bank4 d_bank3 d_bank2 d_bank1 d_bank0
+ d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_ndiv4 d_ndiv3 d_ndiv2 d_ndiv1 d_ndiv0 d_inj_en d_dual d_w2 d_w1 d_w0
+ d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_skew7 d_skew6 d_skew5 d_skew4 d_skew3 d_skew2 d_skew1 d_skew0 d_oe d_bias_en d_locked
+ d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_err] logic
.model logic d_cosim simulation="ivlng" sim_args=["kokinj_logic.vvp"] delay=1p
* the output register's levels, as the logic's drivers would give them (20 ps edges)
abridge_out [d_bank6 d_bank5 d_bank4 d_bank3 d_bank2 d_bank1 d_bank0
+ d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_ndiv4 d_ndiv3 d_ndiv2 d_ndiv1 d_ndiv0 d_inj_en d_dual d_w2 d_w1 d_w0
+ d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_skew7 d_skew6 d_skew5 d_skew4 d_skew3 d_skew2 d_skew1 d_skew0 d_oe d_bias_en d_locked]
+ [bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ndiv4 ndiv3 ndiv2 ndiv1 ndiv0 inj_en dual w2 w1 w0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ skew7 skew6 skew5 skew4 skew3 skew2 skew1 skew0 oe bias_en locked] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)

.options method=trap
* The default charge tolerance (1e-14 C) is above every node's charge here (a 1 fF node
* swings 0.7 fC), which turns the truncation-error step control off: the step then crosses
* the reference buffer's 1 to 2 ps output edge whole and the transient stops after it
* (notes/failures/loop-bench-charge-tolerance.md)
.options chgtol=1e-17
