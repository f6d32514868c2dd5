* duty_lock: the whole deck with its codes held, the detectors precharged, one chain a deck
* The chain (blocks/kokinj.spice, or a seed's mismatch copy of it), its code and control levels and
* the transient are appended by benches/duty_bench.py.
.param wire_scale=1
.param fref=250meg duty_ref=0.5 tedge=100p rsrc=50 tref0=1n
.include $ROOT/blocks/ring.spice

* SUPPLIES, one a block
vref_sup vdd_ref  0 {vdd}
vring_sup vdd_ring 0 {vdd}
vdet_sup vdd_det  0 {vdd}
vdiv_sup vdd_div  0 {vdd}
vout_sup vdd_out  0 {vdd}

* REFERENCE
* a 50 ohm source with the slowest edges the reference may have
vsrc src 0 pulse(0 {vdd} {tref0} {tedge} {tedge} {duty_ref/fref - tedge} {1/fref})
rsrc src ref_in {rsrc}

* PRODUCT LOADS
* the tile's clock input and its wire
cload clk_out 0 {20f*cap_scale}
* the logic's flop gates on each net it takes
cl_rclk rclk 0 {0.6f*cap_scale}
cl_div div_clk 0 {0.6f*cap_scale}
cl_eor early_odd_r 0 {0.6f*cap_scale}
cl_eof early_odd_f 0 {0.6f*cap_scale}
cl_eer early_even_r 0 {0.6f*cap_scale}
cl_eef early_even_f 0 {0.6f*cap_scale}

.options method=trap
