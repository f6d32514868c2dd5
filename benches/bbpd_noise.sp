* bbpd_noise: the detector frozen at the start of its integration, input-referred noise of its main latch
*
* clk high (tails on), the main pair's taps at their crossing (inp = inn = vsw/2 in DC, driven differentially
* in AC), the quadrature pair's taps at their extremes. The main latch's outputs o1p and o1n sit at vdd (still
* precharged) and its integration nodes a1 and b1 are held at vint: the noise currents of the input pair and
* of the cross-coupled pair above it flow into the holding sources. The quadrature latch sits resolved (o2p
* high, o2n low, as qp high leaves it) and both write latches hold a previous decision (er, ef high): left
* free, their bistable pairs and floating nodes give no operating point at ff and -40 C
* (notes/failures/bbpd-noise-ff-operating-point.md); they reach a1 and b1 only through dec1's gate, held off. Ha and Hb turn the difference of those two
* currents into v(sd), 1 V per A; inoise is referred to Vinp, whose AC drives inp up and inn down, so the
* differential input is twice it. benches/detector_timing.py (measure_bbpd_noise) appends the analysis.
* Default solver: KLU breaks .noise.
.param wire_scale=1
.param vsw=0.62 vint={vdd/2}
Vdd vdd 0 {vdd}
Vclk clk 0 {vdd}
Vsel sel 0 {vdd}
Vinp inp 0 dc {vsw/2} ac 1
Vcm2 cm2 0 {vsw}
Einn inn 0 cm2 inp 1
Vqp qp 0 {vsw}
Vqn qn 0 0
Xdut clk sel inp inn qp qn early early_f vdd 0 bbpd
Cearly early 0 {1f*cap_scale*wire_scale}
Cearlyf early_f 0 {1f*cap_scale*wire_scale}
* HOLDING SOURCES
Vo1p xdut.o1p 0 {vdd}
Vo1n xdut.o1n 0 {vdd}
Va1 xdut.a1 0 {vint}
Vb1 xdut.b1 0 {vint}
Vo2p xdut.o2p 0 {vdd}
Vo2n xdut.o2n 0 0
Ver xdut.er 0 {vdd}
Vef xdut.ef 0 {vdd}
Ha sd sm Va1 1
Hb sm 0 Vb1 -1
Rsd sd 0 1meg
.end
