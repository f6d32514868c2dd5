* kokinj: the whole analog deck above the leaf cells and the ring block.
* The logic (rtl/kokinj_logic.sv) sits outside this subcircuit, in the bench, through d_cosim;
* its outputs arrive here as full-swing levels and its inputs (rclk, div_clk, early) leave here.
*
* Taps (stage k drives pk, nk; the four stages are 45 degrees apart):
*   p0 n0  injection device across stage 0's outputs
*   p1 n1  detector StrongARM (crosses at smp when the ring is centred, for the trims in use)
*   p3 n3  detector's quadrature latch (two stages on: at its plateau when p1/n1 cross)
*   p2 n2  output buffer (differential, so duty sees equal loads) and the divider's clock (p2)
* Each supply has its own port so that a bench measures every block's power apart.
* Wire loads: 1.0 fF (times cap_scale and wire_scale) on every net between cells, here once;
* the ring block puts its own on the ring nodes.
.subckt kokinj ref_in clk_out div_clk early rclk
+ bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ndiv4 ndiv3 ndiv2 ndiv1 ndiv0 inj_en w2 w1 w0 trim3 trim2 trim1 trim0 oe bias_en
+ vdd_ref vdd_ring vdd_det vdd_div vdd_out vss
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
