* detector_sign: the detector against the injected ring, on transistors
.param wire_scale=1
.param bank=0 fine=512 w=3 trim=128 skew=128 dual=1 ton=6n tr_in=125p
.include "$ROOT/blocks/ring.spice"
* detector_sign.py writes PULSEGEN_INSTANCE (the pulse generator's ports decide it) and the transient

* SUPPLY AND REFERENCE: 250 MHz, 125 ps edges; en rises at ton
Vdd vdd 0 {vdd}
* an ideal source: through 50 ohm the buffer's input edge stopped the transient (time step too small)
Vsrc ref_in 0 pulse(0 {vdd} 0.1n {tr_in} {tr_in} {2n - tr_in} 4n)
Xrefbuf ref_in refb vdd 0 refbuf
Ven en 0 pwl(0 0 {ton} 0 {ton + 20p} {vdd})

* CODES, full logic swing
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
Vt7 trim7 0 {b_t7*vdd}
Vt6 trim6 0 {b_t6*vdd}
Vt5 trim5 0 {b_t5*vdd}
Vt4 trim4 0 {b_t4*vdd}
Vt3 trim3 0 {b_t3*vdd}
Vt2 trim2 0 {b_t2*vdd}
Vt1 trim1 0 {b_t1*vdd}
Vt0 trim0 0 {b_t0*vdd}
Vs7 skew7 0 {b_s7*vdd}
Vs6 skew6 0 {b_s6*vdd}
Vs5 skew5 0 {b_s5*vdd}
Vs4 skew4 0 {b_s4*vdd}
Vs3 skew3 0 {b_s3*vdd}
Vs2 skew2 0 {b_s2*vdd}
Vs1 skew1 0 {b_s1*vdd}
Vs0 skew0 0 {b_s0*vdd}
Vdual dual 0 {dual*vdd}
Vb6 bank6 0 {vdd*(floor(bank/64)-2*floor(bank/128))}
Vb5 bank5 0 {vdd*(floor(bank/32)-2*floor(bank/64))}
Vb4 bank4 0 {vdd*(floor(bank/16)-2*floor(bank/32))}
Vb3 bank3 0 {vdd*(floor(bank/8)-2*floor(bank/16))}
Vb2 bank2 0 {vdd*(floor(bank/4)-2*floor(bank/8))}
Vb1 bank1 0 {vdd*(floor(bank/2)-2*floor(bank/4))}
Vb0 bank0 0 {vdd*(bank-2*floor(bank/2))}
Vf9 fine9 0 {vdd*(floor(fine/512)-2*floor(fine/1024))}
Vf8 fine8 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
Vf7 fine7 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
Vf6 fine6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
Vf5 fine5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
Vf4 fine4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
Vf3 fine3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
Vf2 fine2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
Vf1 fine1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
Vf0 fine0 0 {vdd*(fine-2*floor(fine/2))}

* BLOCKS
PULSEGEN_INSTANCE
Xinj p0 n0 pulse 0 inj
Xbias vdd vdd vring 0 bias
Xring p0 p1 p2 p3 n0 n1 n2 n3 bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vring 0 ring
* as the whole deck: the odd detector on p1/n1 with its quadrature p3/n3 (two stages, a quarter
* cycle, later), the even one on p0/n0 with p2/n2
Xbbpd_odd smp sel p1 n1 p3 n3 early_odd_r early_odd_f vdd 0 bbpd
Xbbpd_even smp sel p0 n0 p2 n2 early_even_r early_even_f vdd 0 bbpd

* DUMMY GATES
* divider clock inverter (3 + 3 fins lvt, as div's input) and output buffer input inverter (2 + 2
* fins lvt, as outbuf's) on all eight nodes: the divider and the buffer themselves stand aside
Ndd_p0_p ddp0 p0 vdd vdd pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p0_n ddp0 p0 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p1_p ddp1 p1 vdd vdd pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p1_n ddp1 p1 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p2_p ddp2 p2 vdd vdd pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p2_n ddp2 p2 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p3_p ddp3 p3 vdd vdd pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p3_n ddp3 p3 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n0_p ddn0 n0 vdd vdd pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n0_n ddn0 n0 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n1_p ddn1 n1 vdd vdd pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n1_n ddn1 n1 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n2_p ddn2 n2 vdd vdd pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n2_n ddn2 n2 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n3_p ddn3 n3 vdd vdd pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n3_n ddn3 n3 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndo_p0_p dop0 p0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p0_n dop0 p0 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p1_p dop1 p1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p1_n dop1 p1 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p2_p dop2 p2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p2_n dop2 p2 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p3_p dop3 p3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p3_n dop3 p3 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n0_p don0 n0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n0_n don0 n0 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n1_p don1 n1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n1_n don1 n1 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n2_p don2 n2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n2_n don2 n2 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n3_p don3 n3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n3_n don3 n3 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Cdd_p0 ddp0 0 {0.15f*cap_scale*wire_scale}
Cdd_p1 ddp1 0 {0.15f*cap_scale*wire_scale}
Cdd_p2 ddp2 0 {0.15f*cap_scale*wire_scale}
Cdd_p3 ddp3 0 {0.15f*cap_scale*wire_scale}
Cdd_n0 ddn0 0 {0.15f*cap_scale*wire_scale}
Cdd_n1 ddn1 0 {0.15f*cap_scale*wire_scale}
Cdd_n2 ddn2 0 {0.15f*cap_scale*wire_scale}
Cdd_n3 ddn3 0 {0.15f*cap_scale*wire_scale}
Cdo_p0 dop0 0 {0.15f*cap_scale*wire_scale}
Cdo_p1 dop1 0 {0.15f*cap_scale*wire_scale}
Cdo_p2 dop2 0 {0.15f*cap_scale*wire_scale}
Cdo_p3 dop3 0 {0.15f*cap_scale*wire_scale}
Cdo_n0 don0 0 {0.15f*cap_scale*wire_scale}
Cdo_n1 don1 0 {0.15f*cap_scale*wire_scale}
Cdo_n2 don2 0 {0.15f*cap_scale*wire_scale}
Cdo_n3 don3 0 {0.15f*cap_scale*wire_scale}

* WIRE LOADS on the nets that leave a cell, and the logic's inputs (a flop's clock and data gates)
Cw_refb refb 0 {1f*cap_scale*wire_scale}
Cw_pulse pulse 0 {1f*cap_scale*wire_scale}
Cw_smp smp 0 {1f*cap_scale*wire_scale}
Cw_sel sel 0 {1f*cap_scale*wire_scale}
Cw_rclk rclk 0 {1f*cap_scale*wire_scale}
Cl_rclk rclk 0 {0.6f*cap_scale}
Cw_eor early_odd_r 0 {1f*cap_scale*wire_scale}
Cw_eof early_odd_f 0 {1f*cap_scale*wire_scale}
Cw_eer early_even_r 0 {1f*cap_scale*wire_scale}
Cw_eef early_even_f 0 {1f*cap_scale*wire_scale}

* start: one side of stage 0 low, vring near its working value
.ic v(p0)=0 v(n0)={0.9*vdd} v(vring)={0.88*vdd}
.options abstol=1e-9 vntol=1e-5 method=trap
* The default charge tolerance (1e-14 C) is above every node's charge here, which turns the
* truncation-error step control off: the step then crosses the reference buffer's 1 to 2 ps
* output edge whole and the transient stops ("time step too small" at the buffer)
.options chgtol=1e-17
