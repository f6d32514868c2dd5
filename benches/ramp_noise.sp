* ramp_noise: kokinj pulse generator frozen at one instant of an edge, noise current into its ramp nodes
*
* Every node of pulsegen but the capacitors switched onto a ramp is held at its voltage at that instant
* (benches/pulse_timing.py, ramp_noise, appends one holding source a node and moves them all with alter from
* instant to instant); the noise current into
* each ramp node (ctr, skw, leadr, wr) is read through the source that holds it (a CCVS of 1 ohm each). The
* codes are the reference path's own: w 3, trim 128, skew 128, dual and en high. Default solver: KLU breaks
* .noise.
.param wire_scale=1
Vdd vdd 0 dc {vdd} ac 1
Xg ref w2 w1 w0 t7 t6 t5 t4 t3 t2 t1 t0 s7 s6 s5 s4 s3 s2 s1 s0 dual en pulse smp rise rclk vdd 0 pulsegen
* CODES
Vw2 w2 0 0
Vw1 w1 0 {vdd}
Vw0 w0 0 {vdd}
Vt7 t7 0 {vdd}
Vt6 t6 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vs7 s7 0 {vdd}
Vs6 s6 0 0
Vs5 s5 0 0
Vs4 s4 0 0
Vs3 s3 0 0
Vs2 s2 0 0
Vs1 s1 0 0
Vs0 s0 0 0
Vdual dual 0 {vdd}
Ven en 0 {vdd}
.end
