* ring_sweep: the ring under its bias, with the injection device (gate low), its (bank, fine) code stepped in one transient
*
* benches/ring_tuning.py appends the code sources (PWL, one per bit, 20 ps edges at full logic swing) and
* the transient that writes the differential output of stage 0, the supply current and vring; it finds
* every rising crossing by a cubic through the four samples around it and takes each code's frequency
* and supply power over whole cycles after the code has settled. Trap, at most 1/50 of the shortest
* period of the run per step.
.param wire_scale=1
.include "$ROOT/blocks/ring.spice"

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en vdd vring 0 bias
Xring p0 p1 p2 p3 n0 n1 n2 n3 bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vring 0 ring
* the injection device, gate low: its drain capacitance is part of stage 0's load in the product
Xinj p0 n0 g 0 inj
Vg g 0 0
* the ring's other loads in the product (blocks/kokinj.spice): the detector's two latches on p1/n1 and
* p3/n3 (clock low: precharged, as for all but a few tens of ps of each reference cycle), the divider
* counting at N = 16 from p2, and the output buffer on p2/n2 driving its 20 fF load
Xbbpd clk_d p1 n1 p3 n3 early_d vdd_taps 0 bbpd
Vclk_d clk_d 0 0
Xdiv p2 n16_4 0 0 0 0 div_out vdd_taps 0 div
Vn16 n16_4 0 {vdd}
Xoutbuf p2 n2 vdd_taps clk_out vdd_taps 0 outbuf
* their own supply, so that the ring's power (i(Vdd)) is the ring's and its bias's alone
Vtaps vdd_taps 0 {vdd}
Cload clk_out 0 {20f*cap_scale}
Cw_out clk_out 0 {1f*cap_scale*wire_scale}
Cw_div div_out 0 {1f*cap_scale*wire_scale}
Cw_early early_d 0 {1f*cap_scale*wire_scale}

* start: one side of stage 0 low, vring near its working value (the header settles it before the first code)
.ic v(p0)=0 v(n0)={0.9*vdd} v(vring)={0.88*vdd}
.options abstol=1e-9 vntol=1e-5
