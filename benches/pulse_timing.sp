* pulse_timing: kokinj reference path, both edges' pulse and smp timing against the w, trim and skew codes
.param wire_scale=1
.param tr_in=125p r_src=50 duty=0.5
.param w=3 trim=128 skew=128 dual=1 en=1

.subckt chain ref_in w2 w1 w0 t7 t6 t5 t4 t3 t2 t1 t0 s7 s6 s5 s4 s3 s2 s1 s0 dual en pulse smp rise rclk ref vdd vddp
Xbuf ref_in ref vdd 0 refbuf
Cref ref 0 {1f*cap_scale*wire_scale}
Xgen ref w2 w1 w0 t7 t6 t5 t4 t3 t2 t1 t0 s7 s6 s5 s4 s3 s2 s1 s0 dual en pulse smp rise rclk vddp 0 pulsegen
* injection device, its channel at ground (largest gate capacitance)
Xinj inj_a inj_b pulse 0 inj
Vinja inj_a 0 0
Vinjb inj_b 0 0
Cpw pulse 0 {1f*cap_scale*wire_scale}
* detector clock: gates of the StrongARM's two tails (25 fins) and precharge devices (10 fins), sel: 6 fins,
* register clock: a flop's clock inverters (8 fins), at 0.075 fF a fin. Capacitors stand in for these gates:
* gate-only transistors left the DC solution singular once eight chains shared a deck.
Csa smp 0 {2.6f*cap_scale}
Csw smp 0 {1f*cap_scale*wire_scale}
Csel rise 0 {0.45f*cap_scale}
Crw rise 0 {1f*cap_scale*wire_scale}
Crl rclk 0 {0.6f*cap_scale}
Crcw rclk 0 {1f*cap_scale*wire_scale}
.ends

* SUPPLY AND REFERENCE
* 50 ohm source, linear edges of 125 ps (100 ps 10-90 %), the slowest the specification allows
* the supplies ramp up from 0 V and the run starts from there (uic): at ff (-40 C) no DC solution was found
Vdd vdd 0 pwl(0 0 50p {vdd})
Vp vddp 0 pwl(0 0 50p {vdd})
Vsrc ref_src 0 pulse(0 {vdd} 0.1n {tr_in} {tr_in} {4n*duty-tr_in} 4n)
Rsrc ref_src ref_in {r_src}

* CODES
.param b_w2='floor(w/4)' b_w1='floor(w/2)-2*floor(w/4)' b_w0='w-2*floor(w/2)'
.param b_t7='floor(trim/128)' b_t6='floor(trim/64)-2*floor(trim/128)'
.param b_t5='floor(trim/32)-2*floor(trim/64)' b_t4='floor(trim/16)-2*floor(trim/32)' b_t3='floor(trim/8)-2*floor(trim/16)'
.param b_t2='floor(trim/4)-2*floor(trim/8)' b_t1='floor(trim/2)-2*floor(trim/4)' b_t0='trim-2*floor(trim/2)'
.param b_s7='floor(skew/128)' b_s6='floor(skew/64)-2*floor(skew/128)' b_s5='floor(skew/32)-2*floor(skew/64)'
.param b_s4='floor(skew/16)-2*floor(skew/32)' b_s3='floor(skew/8)-2*floor(skew/16)' b_s2='floor(skew/4)-2*floor(skew/8)'
.param b_s1='floor(skew/2)-2*floor(skew/4)' b_s0='skew-2*floor(skew/2)'
Vw2 w2 0 {b_w2*vdd}
Vw1 w1 0 {b_w1*vdd}
Vw0 w0 0 {b_w0*vdd}
Vt7 t7 0 {b_t7*vdd}
Vt6 t6 0 {b_t6*vdd}
Vt5 t5 0 {b_t5*vdd}
Vt4 t4 0 {b_t4*vdd}
Vt3 t3 0 {b_t3*vdd}
Vt2 t2 0 {b_t2*vdd}
Vt1 t1 0 {b_t1*vdd}
Vt0 t0 0 {b_t0*vdd}
Vs7 s7 0 {b_s7*vdd}
Vs6 s6 0 {b_s6*vdd}
Vs5 s5 0 {b_s5*vdd}
Vs4 s4 0 {b_s4*vdd}
Vs3 s3 0 {b_s3*vdd}
Vs2 s2 0 {b_s2*vdd}
Vs1 s1 0 {b_s1*vdd}
Vs0 s0 0 {b_s0*vdd}
Vdual dual 0 {dual*vdd}
Ven en 0 {en*vdd}
X0 ref_in w2 w1 w0 t7 t6 t5 t4 t3 t2 t1 t0 s7 s6 s5 s4 s3 s2 s1 s0 dual en p0 s0o r0 c0 f0 vdd vddp chain

* analysis
* the falling edge at 2.1 ns and the rising edge at 4.1 ns: the first rising edge comes before the windows have settled
.tran 1p 8.3n 0 3p uic
.meas tran tref_f when v(f0)='vdd/2' fall=1
.meas tran tref_r when v(f0)='vdd/2' rise=1 td=4n
.meas tran tsmp_f when v(s0o)='vdd/2' rise=1 td=2n
.meas tran tsmp_r when v(s0o)='vdd/2' rise=1 td=4n
.meas tran tpr_f when v(p0)='vdd/2' rise=1 td=2n
.meas tran tpf_f when v(p0)='vdd/2' fall=1 td=2n
.meas tran tpr_r when v(p0)='vdd/2' rise=1 td=4n
.meas tran tpf_r when v(p0)='vdd/2' fall=1 td=4n
.meas tran trclk when v(c0)='vdd/2' rise=1 td=4n
.meas tran tsmpe_r when v(s0o)='vdd/2' fall=1 td=4n
.meas tran width_r param='(tpf_r-tpr_r)*1e12'
.meas tran width_f param='(tpf_f-tpr_f)*1e12'
.meas tran lead_r param='(tpr_r-tsmp_r)*1e12'
.meas tran lead_f param='(tpr_f-tsmp_f)*1e12'
.meas tran centre_r param='((tpr_r+tpf_r)/2-tsmp_r)*1e12'
.meas tran centre_f param='((tpr_f+tpf_f)/2-tsmp_f)*1e12'
.meas tran interval param='(4n-(tpr_r+tpf_r)/2+(tpr_f+tpf_f)/2)*1e12'
.meas tran smp_r_after_ref param='(tsmp_r-tref_r)*1e12'
.meas tran smp_f_after_ref param='(tsmp_f-tref_f)*1e12'
.meas tran rclk_after_pulse param='(trclk-tpf_r)*1e12'
.meas tran smp_high param='(tsmpe_r-tsmp_r)*1e12'
.end
