* pulse_enable: kokinj pulsegen's supply power with both pulses, the rising pulse alone, and injection off
* Three chains ref_in -> refbuf -> pulsegen at w=7, trim=255, skew=255 (the most switched capacitance), loads as
* in pulse_timing, each pulsegen on its own supply. Power is averaged over the second reference period.
.param wire_scale=1
.param tr_in=125p r_src=50

.subckt chain ref_in w2 w1 w0 t7 t6 t5 t4 t3 t2 t1 t0 s7 s6 s5 s4 s3 s2 s1 s0 dual en pulse smp rise rclk ref vdd vddp
Xbuf ref_in ref vdd 0 refbuf
Cref ref 0 {1f*cap_scale*wire_scale}
Xgen ref w2 w1 w0 t7 t6 t5 t4 t3 t2 t1 t0 s7 s6 s5 s4 s3 s2 s1 s0 dual en pulse smp rise rclk vddp 0 pulsegen
* injection device, its channel at ground (largest gate capacitance)
Xinj inj_a inj_b pulse 0 inj
Vinja inj_a 0 0
Vinjb inj_b 0 0
Cpw pulse 0 {1f*cap_scale*wire_scale}
* detector clock: gates of the StrongARM's two tails (25 fins) and precharge devices (10 fins), sel: 6 fins,
* register clock: a flop's clock inverters (8 fins), at 0.075 fF a fin. Capacitors stand in for these gates:
* gate-only transistors left the DC solution singular once eight chains shared a deck.
Csa smp 0 {2.6f*cap_scale}
Csw smp 0 {1f*cap_scale*wire_scale}
Csel rise 0 {0.45f*cap_scale}
Crw rise 0 {1f*cap_scale*wire_scale}
Crl rclk 0 {0.6f*cap_scale}
Crcw rclk 0 {1f*cap_scale*wire_scale}
.ends

* the supplies ramp up from 0 V and the run starts from there (uic): at ff (-40 C) no DC solution was found
Vdd vdd 0 pwl(0 0 50p {vdd})
Vsrc ref_src 0 pulse(0 {vdd} 0.1n {tr_in} {tr_in} {2n-tr_in} 4n)
Rsrc ref_src ref_in {r_src}
Vhi hi 0 pwl(0 0 50p {vdd})
Vpa vpa 0 pwl(0 0 50p {vdd})
Vpb vpb 0 pwl(0 0 50p {vdd})
Vpc vpc 0 pwl(0 0 50p {vdd})
Xa ref_in hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi pa sa ea ca ra vdd vpa chain
Xb ref_in hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi 0 pb sb eb cb rb vdd vpb chain
Xc ref_in hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi 0 hi pc sc ec cc rc vdd vpc chain

.tran 1p 8.3n 0 3p uic
.meas tran ia avg i(vpa) from=4.1n to=8.1n
.meas tran ib avg i(vpb) from=4.1n to=8.1n
.meas tran ic avg i(vpc) from=4.1n to=8.1n
.meas tran power_on_uw param='-ia*vdd*1e6'
.meas tran power_off_uw param='-ib*vdd*1e6'
.meas tran power_single_uw param='-ic*vdd*1e6'
.end
