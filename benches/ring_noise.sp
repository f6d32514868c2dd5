* ring_noise: the ring under its bias with its gate loads, frozen at one point of its cycle
*
* benches/ring_noise.py (measure_device_noise) appends the code sources, the sources that hold the eight ring
* nodes and vring at their values from the transient, a sense of the current into p0's holding source (a
* CCVS of 1 ohm: its output is that current), and one noise and ac per point of the cycle. A second bias
* cell, its output held at the cycle's mean vring, gives the header's own noise current.
* The detector, divider and output buffer are left out: with them the op does not converge (transient op,
* time step too small), and none of their devices drives p0. p0's gate load is its dummy gates, kept.
* Sparse solver: KLU breaks .noise.
.param wire_scale=1
.include "$ROOT/blocks/ring.spice"

Vdd vdd 0 dc {vdd} ac 1
Ven en 0 {vdd}
Xbias en vdd vring 0 bias
Xring p0 p1 p2 p3 n0 n1 n2 n3 bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vring 0 ring
* the injection device, gate low
Xinj p0 n0 g 0 inj
Vg g 0 0
Vtaps vdd_taps 0 {vdd}
* the header alone, its output held
Xbias_alone en vdd vring_alone 0 bias

* DUMMY GATES: every ring node carries one detector input device, one divider clock inverter and
* one output buffer input inverter, real or dummy, so the eight nodes see the same gate load
* detector input device (12 fins nmos_slvt, as bbpd's pair); drain on a stub, as an idle pair's
Ndb_p0_n dbp0 p0 0 0 nmos_slvt l=20n nfin=12 asej={12*27e-9*34e-9} adej={12*27e-9*34e-9} psej={12*27e-9+68e-9} pdej={12*27e-9+68e-9}
Ndb_n0_n dbn0 n0 0 0 nmos_slvt l=20n nfin=12 asej={12*27e-9*34e-9} adej={12*27e-9*34e-9} psej={12*27e-9+68e-9} pdej={12*27e-9+68e-9}
Ndb_p2_n dbp2 p2 0 0 nmos_slvt l=20n nfin=12 asej={12*27e-9*34e-9} adej={12*27e-9*34e-9} psej={12*27e-9+68e-9} pdej={12*27e-9+68e-9}
Ndb_n2_n dbn2 n2 0 0 nmos_slvt l=20n nfin=12 asej={12*27e-9*34e-9} adej={12*27e-9*34e-9} psej={12*27e-9+68e-9} pdej={12*27e-9+68e-9}
* divider clock inverter (3 + 3 fins lvt, as div's input); output to a stub
Ndd_p0_p ddp0 p0 vdd_taps vdd_taps pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p0_n ddp0 p0 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p1_p ddp1 p1 vdd_taps vdd_taps pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p1_n ddp1 p1 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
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
* output buffer input inverter (2 + 2 fins lvt, as outbuf's); output to a stub
Ndo_p0_p dop0 p0 vdd_taps vdd_taps pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p0_n dop0 p0 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p1_p dop1 p1 vdd_taps vdd_taps pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p1_n dop1 p1 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p3_p dop3 p3 vdd_taps vdd_taps pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p3_n dop3 p3 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n0_p don0 n0 vdd_taps vdd_taps pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n0_n don0 n0 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n1_p don1 n1 vdd_taps vdd_taps pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n1_n don1 n1 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n3_p don3 n3 vdd_taps vdd_taps pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n3_n don3 n3 0 0 nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
* the stubs' local wire
cw_dbp0  dbp0  0 {0.15f*cap_scale*wire_scale}
cw_dbn0  dbn0  0 {0.15f*cap_scale*wire_scale}
cw_dbp2  dbp2  0 {0.15f*cap_scale*wire_scale}
cw_dbn2  dbn2  0 {0.15f*cap_scale*wire_scale}
cw_ddp0  ddp0  0 {0.15f*cap_scale*wire_scale}
cw_ddp1  ddp1  0 {0.15f*cap_scale*wire_scale}
cw_ddp3  ddp3  0 {0.15f*cap_scale*wire_scale}
cw_ddn0  ddn0  0 {0.15f*cap_scale*wire_scale}
cw_ddn1  ddn1  0 {0.15f*cap_scale*wire_scale}
cw_ddn2  ddn2  0 {0.15f*cap_scale*wire_scale}
cw_ddn3  ddn3  0 {0.15f*cap_scale*wire_scale}
cw_dop0  dop0  0 {0.15f*cap_scale*wire_scale}
cw_dop1  dop1  0 {0.15f*cap_scale*wire_scale}
cw_dop3  dop3  0 {0.15f*cap_scale*wire_scale}
cw_don0  don0  0 {0.15f*cap_scale*wire_scale}
cw_don1  don1  0 {0.15f*cap_scale*wire_scale}
cw_don3  don3  0 {0.15f*cap_scale*wire_scale}

.options abstol=1e-12 sparse
