* kokinj: the whole analog deck; the logic sits outside it, in the bench, through d_cosim
.subckt kokinj ref_in clk_out div_clk early rclk
+ bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ndiv4 ndiv3 ndiv2 ndiv1 ndiv0 inj_en w2 w1 w0 trim3 trim2 trim1 trim0 oe bias_en
+ vdd_ref vdd_ring vdd_det vdd_div vdd_out vss
* TAPS: p0/n0 injection, p1/n1 detector, p3/n3 its quadrature latch, p2/n2 output buffer and
* divider (p2). Each block has its own supply port, so a bench measures its power apart.
xrefbuf  ref_in refb vdd_ref vss refbuf
xpulse   refb w2 w1 w0 trim3 trim2 trim1 trim0 inj_en pulse smp rclk vdd_ref vss pulsegen
xinj     p0 n0 pulse vss inj
xbias    bias_en vdd_ring vring vss bias
xring    p0 p1 p2 p3 n0 n1 n2 n3 bank6 bank5 bank4 bank3 bank2 bank1 bank0
+        fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vring vss ring
xbbpd    smp p1 n1 p3 n3 early vdd_det vss bbpd
xdiv     p2 ndiv4 ndiv3 ndiv2 ndiv1 ndiv0 div_clk vdd_div vss div
xoutbuf  p2 n2 oe clk_out vdd_out vss outbuf
* wire loads on the nets that leave a cell (the ring nodes carry theirs inside the ring block)
cw_refb  refb    vss {1f*cap_scale*wire_scale}
cw_pulse pulse   vss {1f*cap_scale*wire_scale}
cw_smp   smp     vss {1f*cap_scale*wire_scale}
cw_rclk  rclk    vss {1f*cap_scale*wire_scale}
cw_early early   vss {1f*cap_scale*wire_scale}
cw_div   div_clk vss {1f*cap_scale*wire_scale}
cw_out   clk_out vss {1f*cap_scale*wire_scale}
cw_vring vring   vss {1f*cap_scale*wire_scale}
.ends kokinj
