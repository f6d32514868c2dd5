* div ratio: a tap-shaped clock divided by nsel
* clk is an ideal ring tap: 0 to vsw with ramps of a tenth of the period, at fclk. n4..n0 hold nsel in
* binary from the start; the transient starts from 0 V (uic) and clk from td. After nskip output
* cycles of settling, r1..r4 are four consecutive periods of out in clk periods (each must equal
* nsel), and power_uw the divider's supply power over them.
.param wire_scale=1
.param fclk=4g vsw=0.62 nsel=16 nskip=3
.param tclk={1/fclk} tedge={0.1/fclk} td=300p
.param t0={td + nskip*16/fclk}
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vsw} {td} {tedge} {tedge} {tclk/2 - tedge} {tclk})
Vn0 n0 0 {vdd*(nsel - 2*floor(nsel/2))}
Vn1 n1 0 {vdd*(floor(nsel/2) - 2*floor(nsel/4))}
Vn2 n2 0 {vdd*(floor(nsel/4) - 2*floor(nsel/8))}
Vn3 n3 0 {vdd*(floor(nsel/8) - 2*floor(nsel/16))}
Vn4 n4 0 {vdd*(floor(nsel/16) - 2*floor(nsel/32))}
Xdut clk n4 n3 n2 n1 n0 out vdd 0 div
Cout out 0 {1f*cap_scale*wire_scale}
.options minbreak=0.02p
* time step at most 3 ps: with longer steps the transient loses convergence on a slow clock edge
.tran {min(tclk/50, 3p)} {t0 + 5*nsel/fclk + 2/fclk} uic
.meas tran t1 when v(out)={vdd/2} td={t0} rise=1
.meas tran t2 when v(out)={vdd/2} td={t0} rise=2
.meas tran t3 when v(out)={vdd/2} td={t0} rise=3
.meas tran t4 when v(out)={vdd/2} td={t0} rise=4
.meas tran t5 when v(out)={vdd/2} td={t0} rise=5
.meas tran r1 param='(t2 - t1)*fclk'
.meas tran r2 param='(t3 - t2)*fclk'
.meas tran r3 param='(t4 - t3)*fclk'
.meas tran r4 param='(t5 - t4)*fclk'
.meas tran pavg avg par('-v(vdd)*i(Vdd)') from={t0} to={t0 + 4*nsel/fclk}
.meas tran power_uw param='pavg*1e6'
.end
