* inj_curve: the ring under its bias at one (bank, fine) code, with the injection device across stage 0
*
* benches/ring_tuning.py (measure_injection_curve) appends the gate source (PWL: rectangular pulses at full
* swing, 5 ps edges, one every ten output cycles or so, each placed at a chosen phase of the ring) and the transient
* that writes the differential output of stage 0; it reads each pulse's phase from the crossings before it
* and the phase correction from the crossings after it. Trap, at most 1/50 of the ring's period per step;
* the pulse edges are breakpoints. The taps' blocks are stood in for by their input devices, which is the
* load they put on the ring; with the blocks themselves a step must stay under 3 ps and a run costs twice.
.param wire_scale=1
.param bank=0 fine=0
.include "$ROOT/blocks/ring.spice"

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en vdd vring 0 bias
Xring p0 p1 p2 p3 n0 n1 n2 n3 bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vring 0 ring
* the injection device shorts stage 0's outputs while its gate is high
Xinj p0 n0 g 0 inj

* GATE LOADS: the taps' input devices on every node, as the whole deck's taps and dummy gates give them
* (detector input pair device, divider clock inverter, output buffer input inverter); drains on stubs
Vtaps vdd_taps 0 {vdd}
Ndb_p0_n dbp0 p0 0 0 nmos_slvt l=20n nfin=12 asej={12*27e-9*34e-9} adej={12*27e-9*34e-9} psej={12*27e-9+68e-9} pdej={12*27e-9+68e-9}
Ndb_p1_n dbp1 p1 0 0 nmos_slvt l=20n nfin=12 asej={12*27e-9*34e-9} adej={12*27e-9*34e-9} psej={12*27e-9+68e-9} pdej={12*27e-9+68e-9}
Ndb_p2_n dbp2 p2 0 0 nmos_slvt l=20n nfin=12 asej={12*27e-9*34e-9} adej={12*27e-9*34e-9} psej={12*27e-9+68e-9} pdej={12*27e-9+68e-9}
Ndb_p3_n dbp3 p3 0 0 nmos_slvt l=20n nfin=12 asej={12*27e-9*34e-9} adej={12*27e-9*34e-9} psej={12*27e-9+68e-9} pdej={12*27e-9+68e-9}
Ndb_n0_n dbn0 n0 0 0 nmos_slvt l=20n nfin=12 asej={12*27e-9*34e-9} adej={12*27e-9*34e-9} psej={12*27e-9+68e-9} pdej={12*27e-9+68e-9}
Ndb_n1_n dbn1 n1 0 0 nmos_slvt l=20n nfin=12 asej={12*27e-9*34e-9} adej={12*27e-9*34e-9} psej={12*27e-9+68e-9} pdej={12*27e-9+68e-9}
Ndb_n2_n dbn2 n2 0 0 nmos_slvt l=20n nfin=12 asej={12*27e-9*34e-9} adej={12*27e-9*34e-9} psej={12*27e-9+68e-9} pdej={12*27e-9+68e-9}
Ndb_n3_n dbn3 n3 0 0 nmos_slvt l=20n nfin=12 asej={12*27e-9*34e-9} adej={12*27e-9*34e-9} psej={12*27e-9+68e-9} pdej={12*27e-9+68e-9}
Ndd_p0_p ddp0 p0 vdd_taps vdd_taps pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p0_n ddp0 p0 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p1_p ddp1 p1 vdd_taps vdd_taps pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p1_n ddp1 p1 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p2_p ddp2 p2 vdd_taps vdd_taps pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p2_n ddp2 p2 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p3_p ddp3 p3 vdd_taps vdd_taps pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p3_n ddp3 p3 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n0_p ddn0 n0 vdd_taps vdd_taps pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n0_n ddn0 n0 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n1_p ddn1 n1 vdd_taps vdd_taps pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n1_n ddn1 n1 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n2_p ddn2 n2 vdd_taps vdd_taps pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n2_n ddn2 n2 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n3_p ddn3 n3 vdd_taps vdd_taps pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n3_n ddn3 n3 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndo_p0_p dop0 p0 vdd_taps vdd_taps pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p0_n dop0 p0 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p1_p dop1 p1 vdd_taps vdd_taps pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p1_n dop1 p1 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p2_p dop2 p2 vdd_taps vdd_taps pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p2_n dop2 p2 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p3_p dop3 p3 vdd_taps vdd_taps pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p3_n dop3 p3 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n0_p don0 n0 vdd_taps vdd_taps pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n0_n don0 n0 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n1_p don1 n1 vdd_taps vdd_taps pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n1_n don1 n1 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n2_p don2 n2 vdd_taps vdd_taps pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n2_n don2 n2 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n3_p don3 n3 vdd_taps vdd_taps pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n3_n don3 n3 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Cw_dbp0 dbp0 0 {0.15f*cap_scale*wire_scale}
Cw_dbp1 dbp1 0 {0.15f*cap_scale*wire_scale}
Cw_dbp2 dbp2 0 {0.15f*cap_scale*wire_scale}
Cw_dbp3 dbp3 0 {0.15f*cap_scale*wire_scale}
Cw_dbn0 dbn0 0 {0.15f*cap_scale*wire_scale}
Cw_dbn1 dbn1 0 {0.15f*cap_scale*wire_scale}
Cw_dbn2 dbn2 0 {0.15f*cap_scale*wire_scale}
Cw_dbn3 dbn3 0 {0.15f*cap_scale*wire_scale}
Cw_ddp0 ddp0 0 {0.15f*cap_scale*wire_scale}
Cw_ddp1 ddp1 0 {0.15f*cap_scale*wire_scale}
Cw_ddp2 ddp2 0 {0.15f*cap_scale*wire_scale}
Cw_ddp3 ddp3 0 {0.15f*cap_scale*wire_scale}
Cw_ddn0 ddn0 0 {0.15f*cap_scale*wire_scale}
Cw_ddn1 ddn1 0 {0.15f*cap_scale*wire_scale}
Cw_ddn2 ddn2 0 {0.15f*cap_scale*wire_scale}
Cw_ddn3 ddn3 0 {0.15f*cap_scale*wire_scale}
Cw_dop0 dop0 0 {0.15f*cap_scale*wire_scale}
Cw_dop1 dop1 0 {0.15f*cap_scale*wire_scale}
Cw_dop2 dop2 0 {0.15f*cap_scale*wire_scale}
Cw_dop3 dop3 0 {0.15f*cap_scale*wire_scale}
Cw_don0 don0 0 {0.15f*cap_scale*wire_scale}
Cw_don1 don1 0 {0.15f*cap_scale*wire_scale}
Cw_don2 don2 0 {0.15f*cap_scale*wire_scale}
Cw_don3 don3 0 {0.15f*cap_scale*wire_scale}

* code bits at full logic swing: bit b of the decimal code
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
* wire load on the gate net (it leaves the pulse generator)
Cwg g 0 {1f*cap_scale*wire_scale}

.ic v(p0)=0 v(n0)={0.9*vdd} v(vring)={0.88*vdd}
.options abstol=1e-9 vntol=1e-5
