* outbuf duty cycle and power at 4 GHz
* One ring tap pair as ideal trapezoids (0 to vsw, tedge ramps, 50 % duty at their crossing, ftap);
* oe high from the start. out drives 20 fF plus 1 fF of wire (times wire_scale). duty_pct: out's
* time above vdd/2 over four periods, from its crossings, after nskip periods of settling (t0 falls
* just before a rising crossing of the taps, and the buffer's delay is under half a period);
* power_uw: the buffer's supply power over nper periods (4 GHz at tt is the budget's case).
.param wire_scale=1
.param ftap=4g vsw=0.62 tedge=25p nskip=8 nper=8
.param ttap={1/ftap} td=100p
.param t0={td + nskip*ttap - 5p}
Vdd vdd 0 {vdd}
Vinp inp 0 pulse(0 {vsw} {td} {tedge} {tedge} {ttap/2 - tedge} {ttap})
Vinn inn 0 pulse({vsw} 0 {td} {tedge} {tedge} {ttap/2 - tedge} {ttap})
Voe oe 0 {vdd}
Xdut inp inn oe out vdd 0 outbuf
Cload out 0 {20f*cap_scale + 1f*cap_scale*wire_scale}
.options minbreak=0.05p
.tran 0.5p {t0 + nper*ttap} uic
.meas tran tr1 when v(out)={vdd/2} td={t0} rise=1
.meas tran tr5 when v(out)={vdd/2} td={t0} rise=5
.meas tran hi1 trig v(out) val={vdd/2} td={t0} rise=1 targ v(out) val={vdd/2} td={t0} fall=1
.meas tran hi2 trig v(out) val={vdd/2} td={t0} rise=2 targ v(out) val={vdd/2} td={t0} fall=2
.meas tran hi3 trig v(out) val={vdd/2} td={t0} rise=3 targ v(out) val={vdd/2} td={t0} fall=3
.meas tran hi4 trig v(out) val={vdd/2} td={t0} rise=4 targ v(out) val={vdd/2} td={t0} fall=4
.meas tran duty_pct param='100*(hi1 + hi2 + hi3 + hi4)/(tr5 - tr1)'
.meas tran period_ps param='(tr5 - tr1)/4*1e12'
.meas tran pavg avg par('-v(vdd)*i(Vdd)') from={t0} to={t0 + nper*ttap}
.meas tran power_uw param='pavg*1e6'
.meas tran vmax max v(out) from={t0} to={t0 + nper*ttap}
.meas tran vmin min v(out) from={t0} to={t0 + nper*ttap}
.end
