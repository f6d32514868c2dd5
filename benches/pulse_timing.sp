* pulse_timing: kokinj reference path, pulse width, smp delay per trim code and rclk at one w code
* 16 chains ref_in -> refbuf -> pulsegen, one per trim code, all at width code w (and en high).
* ref_in: 250 MHz, rail to rail, linear edges of 125 ps (100 ps 10-90 %), the slowest the specification
* allows. Each pulsegen drives the injection device's gate (20 fins nmos_slvt, gate only) plus 1 fF wire;
* smp a StrongARM clock input (2 fF) plus 1 fF wire; rclk the logic's register clock (2 fF) plus 1 fF wire.
* Timing is read on the first rising edge after the DC state with ref low (every node has settled by
* then, as it has 2 ns after a falling edge; at tt the second edge agrees within 0.05 ps). Power: pulse_enable.
* Figures (ps): width, lead (ref to pulse rise), smp_tK (smp rise after the pulse's fall, trim K),
* rclk_delay (ref to rclk), rclk_after (pulse fall to rclk), chain_delay (ref_in to ref).
.param wire_scale=1
.param w=0 en=1 tr_in=125p
.param b2='floor(w/4)' b1='floor(w/2)-2*floor(w/4)' b0='w-2*floor(w/2)'

.subckt chain ref_in w2 w1 w0 t3 t2 t1 t0 en pulse smp rclk ref vdd vddp
Xbuf ref_in ref vdd 0 refbuf
Cref ref 0 {1f*cap_scale*wire_scale}
Xgen ref w2 w1 w0 t3 t2 t1 t0 en pulse smp rclk vddp 0 pulsegen
* injection device, gate only: drain, source and body at ground give its largest gate capacitance (the
* source through its own 0 V source: with all three on one node the DC solution can meet a singular matrix)
Ninj 0 pulse inj_s 0 nmos_slvt l=20n nfin=20
Vinj inj_s 0 0
Cpw pulse 0 {1f*cap_scale*wire_scale}
Csa smp 0 {2f*cap_scale}
Csw smp 0 {1f*cap_scale*wire_scale}
Crl rclk 0 {2f*cap_scale}
Crw rclk 0 {1f*cap_scale*wire_scale}
.ends

Vdd vdd 0 {vdd}
Vin ref_in 0 pulse(0 {vdd} 0.1n {tr_in} {tr_in} {2n-tr_in} 4n)
Vw2 w2 0 {b2*vdd}
Vw1 w1 0 {b1*vdd}
Vw0 w0 0 {b0*vdd}
Ven en 0 {en*vdd}

X0 ref_in w2 w1 w0 0 0 0 0 en p0 s0 c0 r0 vdd vdd chain
X1 ref_in w2 w1 w0 0 0 0 vdd en p1 s1 c1 r1 vdd vdd chain
X2 ref_in w2 w1 w0 0 0 vdd 0 en p2 s2 c2 r2 vdd vdd chain
X3 ref_in w2 w1 w0 0 0 vdd vdd en p3 s3 c3 r3 vdd vdd chain
X4 ref_in w2 w1 w0 0 vdd 0 0 en p4 s4 c4 r4 vdd vdd chain
X5 ref_in w2 w1 w0 0 vdd 0 vdd en p5 s5 c5 r5 vdd vdd chain
X6 ref_in w2 w1 w0 0 vdd vdd 0 en p6 s6 c6 r6 vdd vdd chain
X7 ref_in w2 w1 w0 0 vdd vdd vdd en p7 s7 c7 r7 vdd vdd chain
X8 ref_in w2 w1 w0 vdd 0 0 0 en p8 s8 c8 r8 vdd vdd chain
X9 ref_in w2 w1 w0 vdd 0 0 vdd en p9 s9 c9 r9 vdd vdd chain
X10 ref_in w2 w1 w0 vdd 0 vdd 0 en p10 s10 c10 r10 vdd vdd chain
X11 ref_in w2 w1 w0 vdd 0 vdd vdd en p11 s11 c11 r11 vdd vdd chain
X12 ref_in w2 w1 w0 vdd vdd 0 0 en p12 s12 c12 r12 vdd vdd chain
X13 ref_in w2 w1 w0 vdd vdd 0 vdd en p13 s13 c13 r13 vdd vdd chain
X14 ref_in w2 w1 w0 vdd vdd vdd 0 en p14 s14 c14 r14 vdd vdd chain
X15 ref_in w2 w1 w0 vdd vdd vdd vdd en p15 s15 c15 r15 vdd vdd chain

.tran 0.5p 0.75n 0 1p
.meas tran tin when v(ref_in)='vdd/2' rise=1
.meas tran tref when v(r0)='vdd/2' rise=1
.meas tran tpr when v(p0)='vdd/2' rise=1
.meas tran tpf when v(p0)='vdd/2' fall=1
.meas tran trc when v(c0)='vdd/2' rise=1
.meas tran width param='(tpf-tpr)*1e12'
.meas tran lead param='(tpr-tref)*1e12'
.meas tran chain_delay param='(tref-tin)*1e12'
.meas tran rclk_delay param='(trc-tref)*1e12'
.meas tran rclk_after param='(trc-tpf)*1e12'
.meas tran pulse_peak max v(p0)
.meas tran tf0 when v(p0)='vdd/2' fall=1
.meas tran ts0 when v(s0)='vdd/2' rise=1
.meas tran smp_t0 param='(ts0-tf0)*1e12'
.meas tran tf1 when v(p1)='vdd/2' fall=1
.meas tran ts1 when v(s1)='vdd/2' rise=1
.meas tran smp_t1 param='(ts1-tf1)*1e12'
.meas tran tf2 when v(p2)='vdd/2' fall=1
.meas tran ts2 when v(s2)='vdd/2' rise=1
.meas tran smp_t2 param='(ts2-tf2)*1e12'
.meas tran tf3 when v(p3)='vdd/2' fall=1
.meas tran ts3 when v(s3)='vdd/2' rise=1
.meas tran smp_t3 param='(ts3-tf3)*1e12'
.meas tran tf4 when v(p4)='vdd/2' fall=1
.meas tran ts4 when v(s4)='vdd/2' rise=1
.meas tran smp_t4 param='(ts4-tf4)*1e12'
.meas tran tf5 when v(p5)='vdd/2' fall=1
.meas tran ts5 when v(s5)='vdd/2' rise=1
.meas tran smp_t5 param='(ts5-tf5)*1e12'
.meas tran tf6 when v(p6)='vdd/2' fall=1
.meas tran ts6 when v(s6)='vdd/2' rise=1
.meas tran smp_t6 param='(ts6-tf6)*1e12'
.meas tran tf7 when v(p7)='vdd/2' fall=1
.meas tran ts7 when v(s7)='vdd/2' rise=1
.meas tran smp_t7 param='(ts7-tf7)*1e12'
.meas tran tf8 when v(p8)='vdd/2' fall=1
.meas tran ts8 when v(s8)='vdd/2' rise=1
.meas tran smp_t8 param='(ts8-tf8)*1e12'
.meas tran tf9 when v(p9)='vdd/2' fall=1
.meas tran ts9 when v(s9)='vdd/2' rise=1
.meas tran smp_t9 param='(ts9-tf9)*1e12'
.meas tran tf10 when v(p10)='vdd/2' fall=1
.meas tran ts10 when v(s10)='vdd/2' rise=1
.meas tran smp_t10 param='(ts10-tf10)*1e12'
.meas tran tf11 when v(p11)='vdd/2' fall=1
.meas tran ts11 when v(s11)='vdd/2' rise=1
.meas tran smp_t11 param='(ts11-tf11)*1e12'
.meas tran tf12 when v(p12)='vdd/2' fall=1
.meas tran ts12 when v(s12)='vdd/2' rise=1
.meas tran smp_t12 param='(ts12-tf12)*1e12'
.meas tran tf13 when v(p13)='vdd/2' fall=1
.meas tran ts13 when v(s13)='vdd/2' rise=1
.meas tran smp_t13 param='(ts13-tf13)*1e12'
.meas tran tf14 when v(p14)='vdd/2' fall=1
.meas tran ts14 when v(s14)='vdd/2' rise=1
.meas tran smp_t14 param='(ts14-tf14)*1e12'
.meas tran tf15 when v(p15)='vdd/2' fall=1
.meas tran ts15 when v(s15)='vdd/2' rise=1
.meas tran smp_t15 param='(ts15-tf15)*1e12'
.end
