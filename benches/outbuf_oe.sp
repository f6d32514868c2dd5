* outbuf enable: oe switched at every phase of the ring clock, looking for runt pulses on out
* Taps as in the duty bench (ideal trapezoids at ftap). oe (20 ps edges, as from the logic) toggles
* every nhalf tap periods plus dstep, so its nedge edges fall at phases dstep apart across the whole
* tap period, both directions. out (20 fF plus wire) is written to outbuf_oe.txt with oe; the Python
* bench (detector_timing.measure_outbuf_oe) finds every pulse on out and counts runts: a high pulse
* narrower than 40 % of a tap period, or an excursion past 10 % of vdd that never reaches 90 %.
* Printed here: oe_lo_vmax, the highest out while oe has been low for 3 tap periods or more (one
* window per low phase of oe), and power_uw with oe high.
.param wire_scale=1
.param ftap=4g vsw=0.62 tedge=25p nhalf=10 dstep=6.1p nedge=42
.param ttap={1/ftap} td=100p thalf={nhalf/ftap + dstep}
Vdd vdd 0 {vdd}
Vinp inp 0 pulse(0 {vsw} {td} {tedge} {tedge} {ttap/2 - tedge} {ttap})
Vinn inn 0 pulse({vsw} 0 {td} {tedge} {tedge} {ttap/2 - tedge} {ttap})
Voe oe 0 pulse(0 {vdd} {2*thalf} 20p 20p {thalf - 20p} {2*thalf})
Xdut inp inn oe out vdd 0 outbuf
Cload out 0 {20f*cap_scale + 1f*cap_scale*wire_scale}
.options minbreak=0.05p
.tran 0.5p {(nedge + 2)*thalf} uic
.meas tran oe_lo_vmax max v(out) from={thalf + 3*ttap} to={2*thalf}
.meas tran pavg avg par('-v(vdd)*i(Vdd)') from={2*thalf + 4*ttap} to={3*thalf}
.meas tran power_uw param='pavg*1e6'
.control
run
linearize v(out) v(oe)
wrdata outbuf_oe.txt v(out) v(oe)
.endc
.end
