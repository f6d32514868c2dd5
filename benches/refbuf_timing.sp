* refbuf_timing: kokinj reference buffer, delay, output edges, duty and power
* ref_in: 250 MHz, rail to rail through r_src (50 ohm), linear edges of tr_in (default 125 ps, 100 ps 10-90 %,
* the slowest the specification allows). The buffer drives pulsegen (w=7, trim=0, skew=128, dual and en high, with its loads) plus 1 fF wire.
* Read from 4 ns on, the second period: the supply ramp can leave a glitch on ref before the first edge.
* Figures: delay_rise, delay_fall (ps, 50 % to 50 %), out_rise, out_fall (ps, 10-90 % at ref),
* out_duty_pct (ref's high time over the period), power_uw (refbuf's own supply, one period),
* in_rise (ps, 10-90 % of the input, to show the condition).
.param wire_scale=1
.param tr_in=125p r_src=50
* the supplies ramp up from 0 V and the run starts from there (uic): slow devices at -40 C gave no DC solution
Vdd vdd 0 pwl(0 0 50p {vdd})
Vb vb 0 pwl(0 0 50p {vdd})
Vsrc ref_src 0 pulse(0 {vdd} 0.1n {tr_in} {tr_in} {2n-tr_in} 4n)
Rsrc ref_src ref_in {r_src}
Xbuf ref_in ref vb 0 refbuf
Cref ref 0 {1f*cap_scale*wire_scale}
Xgen ref vdd vdd vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd vdd pulse smp rise rclk vdd 0 pulsegen
Csel rise 0 {0.45f*cap_scale}
Crw rise 0 {1f*cap_scale*wire_scale}
Ninj 0 pulse inj_s 0 nmos_slvt l=20n nfin=20 asej={20*27e-9*34e-9} adej={20*27e-9*34e-9} psej={20*27e-9+68e-9} pdej={20*27e-9+68e-9}
Vinj inj_s 0 0
Cpw pulse 0 {1f*cap_scale*wire_scale}
Csa smp 0 {2f*cap_scale}
Csw smp 0 {1f*cap_scale*wire_scale}
Crl rclk 0 {2f*cap_scale}
Crcw rclk 0 {1f*cap_scale*wire_scale}

* chgtol a tenth of a local node's swing: at the default the step control never acts on the buffer's edges
.options chgtol=1e-17
.tran 0.5p 8.4n 0 1p uic
.meas tran tir when v(ref_in)='vdd/2' rise=1 td=4n
.meas tran tif when v(ref_in)='vdd/2' fall=1 td=4n
.meas tran tor when v(ref)='vdd/2' rise=1 td=4n
.meas tran tof when v(ref)='vdd/2' fall=1 td=4n
.meas tran tor3 when v(ref)='vdd/2' rise=1 td=8n
.meas tran delay_rise param='(tor-tir)*1e12'
.meas tran delay_fall param='(tof-tif)*1e12'
.meas tran out_duty_pct param='(tof-tor)/(tor3-tor)*100'
.meas tran tr10 when v(ref)='0.1*vdd' rise=1 td=4n
.meas tran tr90 when v(ref)='0.9*vdd' rise=1 td=4n
.meas tran tf90 when v(ref)='0.9*vdd' fall=1 td=4n
.meas tran tf10 when v(ref)='0.1*vdd' fall=1 td=4n
.meas tran out_rise param='(tr90-tr10)*1e12'
.meas tran out_fall param='(tf10-tf90)*1e12'
.meas tran ti10 when v(ref_in)='0.1*vdd' rise=1 td=4n
.meas tran ti90 when v(ref_in)='0.9*vdd' rise=1 td=4n
.meas tran in_rise param='(ti90-ti10)*1e12'
.meas tran ib avg i(vb) from=4.05n to=8.05n
.meas tran power_uw param='-ib*vdd*1e6'
.end
