* kokinj: the whole analog deck; the logic sits outside it, in the bench, through d_cosim
.subckt kokinj ref_in clk_out div_clk early_odd_r early_odd_f early_even_r early_even_f rclk
+ bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ndiv4 ndiv3 ndiv2 ndiv1 ndiv0 inj_en dual w2 w1 w0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ skew7 skew6 skew5 skew4 skew3 skew2 skew1 skew0 oe bias_en
+ vdd_ref vdd_ring vdd_det vdd_div vdd_out vss
* TAPS: p0/n0 injection; p2/n2 the output buffer and the divider (p2); two detectors, the odd one
* on p1/n1 with its quadrature p3/n3, the even one on p0/n0 with its quadrature p2/n2, so every ring
* node carries one detector input. Each detector's XOR of two quadrature latches has a stable null at
* its main pair's crossing and, inverted, at its quadrature pair's: the logic's tap code per ratio
* picks one of the four crossings, about T/8 apart, whose null the smp trim can reach at that ratio
* (notes/failures/detector-tap-per-ratio.md). Each block has its own supply port, so a bench
* measures its power apart.
xrefbuf  ref_in refb vdd_ref vss refbuf
xpulse   refb w2 w1 w0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+        skew7 skew6 skew5 skew4 skew3 skew2 skew1 skew0 dual inj_en pulse smp rise rclk vdd_ref vss pulsegen
xinj     p0 n0 pulse vss inj
xbias    bias_en vdd_ring vring vss bias
xring    p0 p1 p2 p3 n0 n1 n2 n3 bank6 bank5 bank4 bank3 bank2 bank1 bank0
+        fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vring vss ring
* quadrature pairs two stages (a quarter cycle) after the main ones; rise steers each decision
xbbpd_odd  smp rise p1 n1 p3 n3 early_odd_r early_odd_f vdd_det vss bbpd
xbbpd_even smp rise p0 n0 p2 n2 early_even_r early_even_f vdd_det vss bbpd
xdiv     p2 ndiv4 ndiv3 ndiv2 ndiv1 ndiv0 div_clk vdd_div vss div
xoutbuf  p2 n2 oe clk_out vdd_out vss outbuf

* DUMMY GATES: every ring node carries one divider clock inverter and one output buffer input
* inverter, real or dummy, so the eight nodes see the same gate load (the detectors already sit on all
* eight). The injector has no dummies: its off 96-fin device puts 2.35 fF on p0 and n0 alone, stage 0
* runs about 7 % slower (about 2 ps at 4 GHz) and the crossings are not T/8 apart. The tap rule's budget
* carries that offset; dummies on the other six nodes would slow the ring as much and cost the top of the
* range at ss (the design review, R45).
* divider clock inverter (3 + 3 fins lvt, as div's input); output to a stub
Ndd_p0_p ddp0 p0 vdd_div vdd_div pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p0_n ddp0 p0 vss vss nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p1_p ddp1 p1 vdd_div vdd_div pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p1_n ddp1 p1 vss vss nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p3_p ddp3 p3 vdd_div vdd_div pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_p3_n ddp3 p3 vss vss nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n0_p ddn0 n0 vdd_div vdd_div pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n0_n ddn0 n0 vss vss nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n1_p ddn1 n1 vdd_div vdd_div pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n1_n ddn1 n1 vss vss nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n2_p ddn2 n2 vdd_div vdd_div pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n2_n ddn2 n2 vss vss nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n3_p ddn3 n3 vdd_div vdd_div pmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
Ndd_n3_n ddn3 n3 vss vss nmos_lvt l=20n nfin=3 asej={3*27e-9*34e-9} adej={3*27e-9*34e-9} psej={3*27e-9+68e-9} pdej={3*27e-9+68e-9}
* output buffer input inverter (2 + 2 fins lvt, as outbuf's); output to a stub
Ndo_p0_p dop0 p0 vdd_out vdd_out pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p0_n dop0 p0 vss vss nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p1_p dop1 p1 vdd_out vdd_out pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p1_n dop1 p1 vss vss nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p3_p dop3 p3 vdd_out vdd_out pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_p3_n dop3 p3 vss vss nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n0_p don0 n0 vdd_out vdd_out pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n0_n don0 n0 vss vss nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n1_p don1 n1 vdd_out vdd_out pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n1_n don1 n1 vss vss nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n3_p don3 n3 vdd_out vdd_out pmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
Ndo_n3_n don3 n3 vss vss nmos_lvt l=20n nfin=2 asej={2*27e-9*34e-9} adej={2*27e-9*34e-9} psej={2*27e-9+68e-9} pdej={2*27e-9+68e-9}
* the stubs' local wire
cw_ddp0  ddp0  vss {0.15f*cap_scale*wire_scale}
cw_ddp1  ddp1  vss {0.15f*cap_scale*wire_scale}
cw_ddp3  ddp3  vss {0.15f*cap_scale*wire_scale}
cw_ddn0  ddn0  vss {0.15f*cap_scale*wire_scale}
cw_ddn1  ddn1  vss {0.15f*cap_scale*wire_scale}
cw_ddn2  ddn2  vss {0.15f*cap_scale*wire_scale}
cw_ddn3  ddn3  vss {0.15f*cap_scale*wire_scale}
cw_dop0  dop0  vss {0.15f*cap_scale*wire_scale}
cw_dop1  dop1  vss {0.15f*cap_scale*wire_scale}
cw_dop3  dop3  vss {0.15f*cap_scale*wire_scale}
cw_don0  don0  vss {0.15f*cap_scale*wire_scale}
cw_don1  don1  vss {0.15f*cap_scale*wire_scale}
cw_don3  don3  vss {0.15f*cap_scale*wire_scale}

* WIRE LOADS on the nets that leave a cell (the ring nodes carry theirs inside the ring block)
cw_ref   ref_in  vss {1f*cap_scale*wire_scale}
cw_refb  refb    vss {1f*cap_scale*wire_scale}
cw_pulse pulse   vss {1f*cap_scale*wire_scale}
cw_smp   smp     vss {1f*cap_scale*wire_scale}
cw_rise  rise    vss {1f*cap_scale*wire_scale}
cw_rclk  rclk    vss {1f*cap_scale*wire_scale}
cw_eor   early_odd_r  vss {1f*cap_scale*wire_scale}
cw_eof   early_odd_f  vss {1f*cap_scale*wire_scale}
cw_eer   early_even_r vss {1f*cap_scale*wire_scale}
cw_eef   early_even_f vss {1f*cap_scale*wire_scale}
cw_div   div_clk vss {1f*cap_scale*wire_scale}
cw_out   clk_out vss {1f*cap_scale*wire_scale}
cw_vring vring   vss {1f*cap_scale*wire_scale}
* the logic's outputs: each leaves the logic for its cell
cw_bank6   bank6   vss {1f*cap_scale*wire_scale}
cw_bank5   bank5   vss {1f*cap_scale*wire_scale}
cw_bank4   bank4   vss {1f*cap_scale*wire_scale}
cw_bank3   bank3   vss {1f*cap_scale*wire_scale}
cw_bank2   bank2   vss {1f*cap_scale*wire_scale}
cw_bank1   bank1   vss {1f*cap_scale*wire_scale}
cw_bank0   bank0   vss {1f*cap_scale*wire_scale}
cw_fine9   fine9   vss {1f*cap_scale*wire_scale}
cw_fine8   fine8   vss {1f*cap_scale*wire_scale}
cw_fine7   fine7   vss {1f*cap_scale*wire_scale}
cw_fine6   fine6   vss {1f*cap_scale*wire_scale}
cw_fine5   fine5   vss {1f*cap_scale*wire_scale}
cw_fine4   fine4   vss {1f*cap_scale*wire_scale}
cw_fine3   fine3   vss {1f*cap_scale*wire_scale}
cw_fine2   fine2   vss {1f*cap_scale*wire_scale}
cw_fine1   fine1   vss {1f*cap_scale*wire_scale}
cw_fine0   fine0   vss {1f*cap_scale*wire_scale}
cw_ndiv4   ndiv4   vss {1f*cap_scale*wire_scale}
cw_ndiv3   ndiv3   vss {1f*cap_scale*wire_scale}
cw_ndiv2   ndiv2   vss {1f*cap_scale*wire_scale}
cw_ndiv1   ndiv1   vss {1f*cap_scale*wire_scale}
cw_ndiv0   ndiv0   vss {1f*cap_scale*wire_scale}
cw_inj_en  inj_en  vss {1f*cap_scale*wire_scale}
cw_dual    dual    vss {1f*cap_scale*wire_scale}
cw_w2      w2      vss {1f*cap_scale*wire_scale}
cw_w1      w1      vss {1f*cap_scale*wire_scale}
cw_w0      w0      vss {1f*cap_scale*wire_scale}
cw_trim7   trim7   vss {1f*cap_scale*wire_scale}
cw_trim6   trim6   vss {1f*cap_scale*wire_scale}
cw_trim5   trim5   vss {1f*cap_scale*wire_scale}
cw_trim4   trim4   vss {1f*cap_scale*wire_scale}
cw_trim3   trim3   vss {1f*cap_scale*wire_scale}
cw_trim2   trim2   vss {1f*cap_scale*wire_scale}
cw_trim1   trim1   vss {1f*cap_scale*wire_scale}
cw_trim0   trim0   vss {1f*cap_scale*wire_scale}
cw_skew7   skew7   vss {1f*cap_scale*wire_scale}
cw_skew6   skew6   vss {1f*cap_scale*wire_scale}
cw_skew5   skew5   vss {1f*cap_scale*wire_scale}
cw_skew4   skew4   vss {1f*cap_scale*wire_scale}
cw_skew3   skew3   vss {1f*cap_scale*wire_scale}
cw_skew2   skew2   vss {1f*cap_scale*wire_scale}
cw_skew1   skew1   vss {1f*cap_scale*wire_scale}
cw_skew0   skew0   vss {1f*cap_scale*wire_scale}
cw_oe      oe      vss {1f*cap_scale*wire_scale}
cw_bias_en bias_en vss {1f*cap_scale*wire_scale}
.ends kokinj
