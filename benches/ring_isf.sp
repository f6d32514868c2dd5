* ring_isf: the ring under its bias in its product loading, kicked by small charges at p0
*
* benches/ring_noise.py (measure_isf) appends the code sources, the kick source (PWL current into p0, short
* pulses far apart), the extra current into vring (a DC step at the end of a run, for the frequency's
* sensitivity to the header's current) and the transient that writes p0 - n0, the eight ring nodes and
* vring. Trap, about 80 steps a cycle and never over 3 ps; the kick edges are breakpoints.
.param wire_scale=1
.include "$ROOT/blocks/ring.spice"

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en vdd vring 0 bias
Xring p0 p1 p2 p3 n0 n1 n2 n3 bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vring 0 ring
* the injection device, gate low
Xinj p0 n0 g 0 inj
Vg g 0 0
* LOADS as in the whole deck: detector (clock low, precharged), the divider's clock inverter, output buffer
Xbbpd clk_d sel_d p3 n3 n1 p1 early_r early_f vdd_taps 0 bbpd
Vclk_d clk_d 0 0
Vsel_d sel_d 0 0
* the divider as its clock inverter alone (3 + 3 fins lvt, as div's first devices) on a stub: its count
* loads no ring node
Ndi_p2_p ddp2 p2 vdd_taps vdd_taps pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndi_p2_n ddp2 p2 0 0 nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Cw_ddp2 ddp2 0 {0.15f*cap_scale*wire_scale}
Xoutbuf p2 n2 vdd_taps clk_out vdd_taps 0 outbuf
* their own supply, so that i(Vdd) is the ring's and the header's alone
Vtaps vdd_taps 0 {vdd}
Cload clk_out 0 {20f*cap_scale}
Cw_out clk_out 0 {1f*cap_scale*wire_scale}
Cw_early_r early_r 0 {1f*cap_scale*wire_scale}
Cw_early_f early_f 0 {1f*cap_scale*wire_scale}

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

.ic v(p0)=0 v(n0)={0.9*vdd} v(vring)={0.88*vdd}
.options abstol=1e-9 vntol=1e-5
