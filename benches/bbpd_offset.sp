* bbpd offset: a vernier sweep of the sampling instant through one tap crossing
.param wire_scale=1
* clk steps eps later each event against the same crossing (pol 0 rising, 1 falling); dnull_ps is clk's
* 50 % point minus the crossing where early turns to 1. Xdut stays on one line: mismatch copies replace it
.param ftap=4g vsw=0.62 tedge=25p pol=0 dstart=-8p eps=0.1p nev=80 nper=2 tclkr=10p tclkw=100p
.param ttap={1/ftap} per={nper/ftap + eps} td=100p
.param tcross={td + tedge/2 + 4/ftap + pol/(2*ftap)}
.param tev0={tcross + dstart}
Vdd vdd 0 {vdd}
Vinp inp 0 pulse(0 {vsw} {td} {tedge} {tedge} {ttap/2 - tedge} {ttap})
Vinn inn 0 pulse({vsw} 0 {td} {tedge} {tedge} {ttap/2 - tedge} {ttap})
Vqp qp 0 pulse(0 {vsw} {td + ttap/4} {tedge} {tedge} {ttap/2 - tedge} {ttap})
Vqn qn 0 pulse({vsw} 0 {td + ttap/4} {tedge} {tedge} {ttap/2 - tedge} {ttap})
* two warm-up events before tev0 set the hold latch from its start-up state
Vclk clk 0 pulse(0 {vdd} {tev0 - 2*per - tclkr/2} {tclkr} {tclkr} {tclkw} {per})
* sel high: every decision goes to early_r (net early), which the sweep reads
Vsel sel 0 {vdd}
Xdut clk sel inp inn qp qn early early_f vdd 0 bbpd
Cearly early 0 {1f*cap_scale*wire_scale}
Cearlyf early_f 0 {1f*cap_scale*wire_scale}
* uic: no operating point (the symmetric latches have none that converges at every corner); the
* circuit starts from 0 V and settles before the first event
.options minbreak=0.05p
* tmax: the largest step; the clock's and the taps' corners are breakpoints
.param tmax=0.5p
.tran {tmax} {tev0 + (nev + 0.5)*per} uic
.meas tran e_first find v(early) at={tev0 + per/2}
.meas tran e_last find v(early) at={tev0 + (nev - 0.5)*per}
.meas tran tflip when v(early)={vdd/2} rise=last
.meas tran kflip param='floor((tflip - tev0)/per)'
.meas tran dnull_ps param='(dstart + eps*(kflip - 0.5))*1e12'
.meas tran dly_null_ps param='(tflip - tev0 - kflip*per)*1e12'
.end
