* refbuf_jitter: kokinj reference buffer, impulse sensitivity of the output's rising crossing
* ref_in: one rising edge, linear over tr_in (default 125 ps, 100 ps 10-90 %), into refbuf driving
* pulsegen (w=7, trim=0, skew=128, dual and en high, with its loads) plus 1 fF wire. A charge kick_q is put on one of the
* buffer's two nodes (kick_node 1: ref_inv, 2: ref) in 0.2 ps at kick_tau; cross is the time ref crosses
* vdd/2. The crossing's shift per unit charge against time is the buffer's impulse sensitivity; with the
* noise currents of refbuf_noise it gives the added jitter (benches/pulse_timing.py,
* measure_refbuf_jitter, which runs this deck's circuit in one loop over kick times and nodes).
.param wire_scale=1
.param tr_in=125p kick_node=0 kick_tau=100p kick_q=0.01f
Vdd vdd 0 {vdd}
Vin ref_in 0 pwl(0 0 20p 0 {20p+tr_in} {vdd})
Xbuf ref_in ref vdd 0 refbuf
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
* charge kicks, 0.2 ps wide
Ik1 0 xbuf.ref_inv pulse(0 {(kick_node==1)*kick_q/0.2p} {kick_tau} 0.05p 0.05p 0.15p 1)
Ik2 0 ref pulse(0 {(kick_node==2)*kick_q/0.2p} {kick_tau} 0.05p 0.05p 0.15p 1)
* analysis (measure_refbuf_jitter puts its loop here instead)
.tran 0.05p 300p 0 0.05p
.meas tran cross when v(ref)='vdd/2' rise=1
.end
