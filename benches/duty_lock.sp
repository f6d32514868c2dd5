* duty_lock: reference path, injection, ring with its product loads and the output buffer, codes held
* The cells' instances (their mismatch copies per seed), the code and control levels and the
* transient are appended by benches/duty_bench.py.
.param wire_scale=1
.param fref=250meg duty_ref=0.5 tedge=100p rsrc=50 tref0=1n

Vdd vdd 0 {vdd}

* REFERENCE
* a 50 ohm source with the slowest edges the reference may have
Vsrc src 0 pulse(0 {vdd} {tref0} {tedge} {tedge} {duty_ref/fref - tedge} {1/fref})
Rsrc src ref_in {rsrc}

* PRODUCT LOADS
Cload clk_out 0 {20f*cap_scale}
Cw_refb refb 0 {1f*cap_scale*wire_scale}
Cw_pulse pulse 0 {1f*cap_scale*wire_scale}
Cw_smp smp 0 {1f*cap_scale*wire_scale}
Cw_rclk rclk 0 {1f*cap_scale*wire_scale}
Cw_div div_clk 0 {1f*cap_scale*wire_scale}
Cw_out clk_out 0 {1f*cap_scale*wire_scale}
Cw_vring vring 0 {1f*cap_scale*wire_scale}

* start: one side of stage 0 low
.ic v(p0)=0 v(n0)={vdd}
.options method=trap
