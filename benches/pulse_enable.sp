* pulse_enable: kokinj pulsegen with injection enabled and disabled, over one full reference period
* Two chains ref_in -> refbuf -> pulsegen at w=7 (widest pulse, most switched capacitance) and trim=15,
* one with en high, one with en low, each pulsegen on its own supply. Loads as in pulse_timing.
* Timing on the second rising edge (4.1625 ns); power averaged over the first full period.
* Figures: power_on_uw, power_off_uw (pulsegen), pulse_peak_off_mv (the held-low pulse, whole run),
* smp_on, smp_off, rclk_on, rclk_off (ps after ref, the pulsegen input), smp_high_ns (smp's high time),
* smp_shift_off (ps, smp with en low minus smp with en high).
.param wire_scale=1
.param tr_in=125p

.subckt chain ref_in w2 w1 w0 t3 t2 t1 t0 en pulse smp rclk ref vdd vddp
Xbuf ref_in ref vdd 0 refbuf
Cref ref 0 {1f*cap_scale*wire_scale}
Xgen ref w2 w1 w0 t3 t2 t1 t0 en pulse smp rclk vddp 0 pulsegen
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
Vpa vpa 0 {vdd}
Vpb vpb 0 {vdd}
Xa ref_in vdd vdd vdd vdd vdd vdd vdd vdd pa sa ca ra vdd vpa chain
Xb ref_in vdd vdd vdd vdd vdd vdd vdd 0 pb sb cb rb vdd vpb chain

.tran 0.5p 4.6n 0 1p
.meas tran ia avg i(vpa) from=0.05n to=4.05n
.meas tran ib avg i(vpb) from=0.05n to=4.05n
.meas tran power_on_uw param='-ia*vdd*1e6'
.meas tran power_off_uw param='-ib*vdd*1e6'
.meas tran peak_off max v(pb)
.meas tran pulse_peak_off_mv param='peak_off*1e3'
.meas tran tra when v(ra)='vdd/2' rise=2
.meas tran trb when v(rb)='vdd/2' rise=2
.meas tran tsa when v(sa)='vdd/2' rise=1 td=4n
.meas tran tsb when v(sb)='vdd/2' rise=1 td=4n
.meas tran tca when v(ca)='vdd/2' rise=1 td=4n
.meas tran tcb when v(cb)='vdd/2' rise=1 td=4n
.meas tran smp_on param='(tsa-tra)*1e12'
.meas tran smp_off param='(tsb-trb)*1e12'
.meas tran smp_shift_off param='smp_off-smp_on'
.meas tran rclk_on param='(tca-tra)*1e12'
.meas tran rclk_off param='(tcb-trb)*1e12'
.meas tran tsa1 when v(sa)='vdd/2' rise=1
.meas tran tsa2 when v(sa)='vdd/2' fall=1
.meas tran smp_high_ns param='(tsa2-tsa1)*1e9'
.end
