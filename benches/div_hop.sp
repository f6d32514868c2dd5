* div: the ratio switched between na and nb at instants spread over the whole division cycle
* clk as in the ratio bench. All five bits switch together, through one 20 ps RC (as from the
* logic's output register), from na to nb and back nchange times: change k comes at
* tfirst + k*thold + frac(0.618 k)*16 clk periods, so its phase against the divider's own cycle
* walks through the whole cycle (a golden-ratio sequence; tshift moves every change). out is
* written to div_hop.txt; the Python bench (detector_timing.measure_div_hop) takes out's periods
* in clk periods and checks that each change takes effect once, at a division boundary.
.param wire_scale=1
.param fclk=4g vsw=0.62 na=8 nb=16 nhold=5 nchange=16 tshift=0
.param tclk={1/fclk} tedge={0.1/fclk} td=300p
.param thold={nhold*16/fclk} tfirst={td + 3*16/fclk + 0.37/fclk + tshift}
.param a0={na - 2*floor(na/2)} a1={floor(na/2) - 2*floor(na/4)} a2={floor(na/4) - 2*floor(na/8)}
.param a3={floor(na/8) - 2*floor(na/16)} a4={floor(na/16) - 2*floor(na/32)}
.param b0={nb - 2*floor(nb/2)} b1={floor(nb/2) - 2*floor(nb/4)} b2={floor(nb/4) - 2*floor(nb/8)}
.param b3={floor(nb/8) - 2*floor(nb/16)} b4={floor(nb/16) - 2*floor(nb/32)}
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vsw} {td} {tedge} {tedge} {tclk/2 - tedge} {tclk})
* sel: 0 for na, 1 for nb, from the count of changes up to time (parameters enter the B sources
* by name: a braced term such as {b1 - a1} inside a B-source expression is evaluated wrongly)
.func kk(t) {floor(max(t - tfirst, 0)/thold)}
.func tk(k) {tfirst + k*thold + (0.618*k - floor(0.618*k))*16*tclk}
.func cnt(t) {kk(t) + (t >= tk(kk(t)) ? 1 : 0)}
Bsel selx 0 V = vdd*(cnt(time) - 2*floor(cnt(time)/2))
Rsel selx sel 1k
Csel sel 0 {20f*cap_scale}
Bn0 n0 0 V = vdd*a0 + (b0 - a0)*v(sel)
Bn1 n1 0 V = vdd*a1 + (b1 - a1)*v(sel)
Bn2 n2 0 V = vdd*a2 + (b2 - a2)*v(sel)
Bn3 n3 0 V = vdd*a3 + (b3 - a3)*v(sel)
Bn4 n4 0 V = vdd*a4 + (b4 - a4)*v(sel)
Xdut clk n4 n3 n2 n1 n0 out vdd 0 div
Cout out 0 {1f*cap_scale*wire_scale}
.options minbreak=0.02p
* time step at most 3 ps: with longer steps the transient loses convergence on a slow clock edge
.tran {min(tclk/50, 3p)} {tfirst + nchange*thold + 2*16/fclk} uic
.meas tran nrise_t when v(out)={vdd/2} rise=last
.control
run
linearize v(out) v(sel)
wrdata div_hop.txt v(out) v(sel)
.endc
.end
