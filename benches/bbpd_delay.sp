* bbpd at both reference edges: steering by sel, decision delay, power and kickback
.param wire_scale=1
* taps: ideal trapezoids as in bbpd_offset.sp, sampled at a rising (pol 0) or falling (pol 1) crossing
* tsel: sel changes this long after each event (500p: while clk is still high; 1.99n: 10 ps before the next)
.param ftap=4g fref=250meg vsw=0.62 tedge=25p pol=0 dnull=-5.5p dd=10p tclkr=10p tclkw=1.5n tsel=500p
.param ncyc=6
.param ttap={1/ftap} tref={1/fref} td=100p
.param tcross={td + tedge/2 + 4/ftap + pol/(2*ftap)}
.param tev0={tcross + 2*tref}
Vdd vdd 0 {vdd}
Vinp inp 0 pulse(0 {vsw} {td} {tedge} {tedge} {ttap/2 - tedge} {ttap})
Vinn inn 0 pulse({vsw} 0 {td} {tedge} {tedge} {ttap/2 - tedge} {ttap})
Vqp qp 0 pulse(0 {vsw} {td + ttap/4} {tedge} {tedge} {ttap/2 - tedge} {ttap})
Vqn qn 0 pulse({vsw} 0 {td + ttap/4} {tedge} {tedge} {ttap/2 - tedge} {ttap})
* CLK: each event dd after (early) or before (late) the null, at both reference edges
* rising-edge events: early in even cycles, late in odd ones (period 2 tref each)
Vcr0 clk c1 pulse(0 {vdd} {tev0 + dnull + dd - tclkr/2} {tclkr} {tclkr} {tclkw} {2*tref})
Vcr1 c1 c2 pulse(0 {vdd} {tev0 + tref + dnull - dd - tclkr/2} {tclkr} {tclkr} {tclkw} {2*tref})
* falling-edge events: early in cycles 0, 1 and late in 2, 3 of every four (two sources each)
Vcf0 c2 c3 pulse(0 {vdd} {tev0 + tref/2 + dnull + dd - tclkr/2} {tclkr} {tclkr} {tclkw} {4*tref})
Vcf1 c3 c4 pulse(0 {vdd} {tev0 + 1.5*tref + dnull + dd - tclkr/2} {tclkr} {tclkr} {tclkw} {4*tref})
Vcf2 c4 c5 pulse(0 {vdd} {tev0 + 2.5*tref + dnull - dd - tclkr/2} {tclkr} {tclkr} {tclkw} {4*tref})
Vcf3 c5 0 pulse(0 {vdd} {tev0 + 3.5*tref + dnull - dd - tclkr/2} {tclkr} {tclkr} {tclkw} {4*tref})
Vsel sel 0 pulse(0 {vdd} {tev0 - tref/2 + dnull - dd + tsel - tclkr/2} {tclkr} {tclkr} {tref/2 - tclkr} {tref})
Xdut clk sel inp inn qp qn early_r early_f vdd 0 bbpd
Cer early_r 0 {1f*cap_scale*wire_scale}
Cef early_f 0 {1f*cap_scale*wire_scale}
* uic: no operating point (the symmetric latches have none that converges at every corner); the
* circuit starts from 0 V and settles before the first event
.options minbreak=0.05p
.tran 0.5p {tev0 + ncyc*tref} uic
.control
run
wrdata bbpd_delay.txt v(clk) v(sel) v(early_r) v(early_f)
.endc
* delays in cycle 2 (early_r rises) and 3 (falls); early_f rises in cycle 4 (early) after two late
.meas tran dly_rise trig v(clk) val={vdd/2} td={tev0 + 2*tref - 0.2n} rise=1 targ v(early_r) val={vdd/2} td={tev0 + 2*tref - 0.2n} rise=1
.meas tran dly_fall trig v(clk) val={vdd/2} td={tev0 + 3*tref - 0.2n} rise=1 targ v(early_r) val={vdd/2} td={tev0 + 3*tref - 0.2n} fall=1
.meas tran dly_rise_ps param='dly_rise*1e12'
.meas tran dly_fall_ps param='dly_fall*1e12'
.meas tran dlyf_rise trig v(clk) val={vdd/2} td={tev0 + 4.5*tref - 0.2n} rise=1 targ v(early_f) val={vdd/2} td={tev0 + 4.5*tref - 0.2n} rise=1
.meas tran dlyf_fall trig v(clk) val={vdd/2} td={tev0 + 2.5*tref - 0.2n} rise=1 targ v(early_f) val={vdd/2} td={tev0 + 2.5*tref - 0.2n} fall=1
.meas tran dlyf_rise_ps param='dlyf_rise*1e12'
.meas tran dlyf_fall_ps param='dlyf_fall*1e12'
.meas tran pavg avg par('-v(vdd)*i(Vdd)') from={tev0 + 2*tref - 0.2n} to={tev0 + 4*tref - 0.2n}
.meas tran power_uw param='pavg*1e6'
.meas tran qwin integ i(Vinp) from={tev0 + 2*tref + dnull + dd - tclkr} to={tev0 + 2*tref + dnull + dd + 60p}
.meas tran qref integ i(Vinp) from={tev0 + 2*tref + dnull + dd - tclkr - ttap} to={tev0 + 2*tref + dnull + dd + 60p - ttap}
.meas tran qkick_fc param='(qref - qwin)*1e15'
.end
