* bbpd clk-to-early delay, power and kickback
* Taps as in the offset bench (ideal trapezoids, 0 to vsw, tedge ramps, ftap); clk at the reference
* rate fref, its rising edges alternately dd after and dd before the detector's null dnull (measured by
* the offset bench), so early toggles every reference cycle. dly_rise_ps / dly_fall_ps: clk 50 % to
* early 50 % for a rising / falling early, at |input| = dd. A small dd shows the latch near
* metastability (the delay grows as the regeneration time constant times ln(1/dd)); if a decision
* is not made while clk is high, early holds its last value and the delay .meas fails.
* power_uw: the detector's supply power over two reference cycles. qkick_fc: the kickback, the charge
* that inp takes from its tap while clk rises and the latch evaluates, less the charge it takes over
* the same stretch of the tap's waveform one tap period earlier (clk low).
.param wire_scale=1
.param ftap=4g fref=250meg vsw=0.62 tedge=25p dnull=-5.5p dd=10p tclkr=10p tclkw=100p
.param ttap={1/ftap} tref={1/fref} td=100p vcross={vsw/2}
.param tcross={td + tedge/2 + 4/ftap}
* events A (dd after the null, early rises) at tcross + dnull + dd + 2k tref,
* events B (dd before the null, early falls) one reference cycle later
.param ta={tcross + dnull + dd} tb={tcross + dnull - dd + tref}
Vdd vdd 0 {vdd}
Vinp inp 0 pulse(0 {vsw} {td} {tedge} {tedge} {ttap/2 - tedge} {ttap})
Vinn inn 0 pulse({vsw} 0 {td} {tedge} {tedge} {ttap/2 - tedge} {ttap})
Vqp qp 0 pulse(0 {vsw} {td + ttap/4} {tedge} {tedge} {ttap/2 - tedge} {ttap})
Vqn qn 0 pulse({vsw} 0 {td + ttap/4} {tedge} {tedge} {ttap/2 - tedge} {ttap})
* even reference cycles sample dd after the null, odd ones dd before it
Vclka clk clkm pulse(0 {vdd} {ta - tclkr/2} {tclkr} {tclkr} {tclkw} {2*tref})
Vclkb clkm 0 pulse(0 {vdd} {tb - tclkr/2} {tclkr} {tclkr} {tclkw} {2*tref})
Xdut clk inp inn qp qn early vdd 0 bbpd
Cearly early 0 {1f*cap_scale*wire_scale}
* uic: no operating point (the symmetric latches have none that converges at every corner); the
* circuit starts from 0 V and settles before the first event
.options minbreak=0.05p
.tran 0.5p {ta + 4*tref} uic
.meas tran e_hi find v(early) at={ta + 2*tref + 2n}
.meas tran e_lo find v(early) at={tb + 2*tref + 2n}
.meas tran dly_rise trig v(clk) val={vdd/2} td={ta + 2*tref - 0.2n} rise=1 targ v(early) val={vdd/2} td={ta + 2*tref - 0.2n} rise=1
.meas tran dly_fall trig v(clk) val={vdd/2} td={tb + 2*tref - 0.2n} rise=1 targ v(early) val={vdd/2} td={tb + 2*tref - 0.2n} fall=1
.meas tran dly_rise_ps param='dly_rise*1e12'
.meas tran dly_fall_ps param='dly_fall*1e12'
.meas tran pavg avg par('-v(vdd)*i(Vdd)') from={ta + 2*tref - 0.2n} to={ta + 4*tref - 0.2n}
.meas tran power_uw param='pavg*1e6'
.meas tran qwin integ i(Vinp) from={ta + 2*tref - tclkr} to={ta + 2*tref + 60p}
.meas tran qref integ i(Vinp) from={ta + 2*tref - tclkr - ttap} to={ta + 2*tref + 60p - ttap}
.meas tran qkick_fc param='(qref - qwin)*1e15'
.end
