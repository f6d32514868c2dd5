* refbuf_noise: kokinj reference buffer, channel noise current on its two nodes at one frozen instant
* The input and both of the buffer's nodes are held at the voltages they have at one instant of the
* rising edge (v_in, v_inv, v_out, from refbuf_jitter's nominal run); the noise current into each node
* is read through the source that holds it (H1, H2 turn it into a voltage, 1 V per A). The load's gates
* add no channel noise and are left out. Figures: the one-sided noise current density on ref_inv and ref at
* 10 kHz (flicker and white) and 10 GHz (white), A/sqrt(Hz).
.param wire_scale=1
.param v_in=0.35 v_inv=0.35 v_out=0.35
Vdd vdd 0 {vdd}
Vin ref_in 0 dc {v_in} ac 1
Xbuf ref_in ref vdd 0 refbuf
Vf1 xbuf.ref_inv 0 dc {v_inv}
Vf2 ref 0 dc {v_out}
H1 s1 0 Vf1 1
H2 s2 0 Vf2 1
* analysis (measure_refbuf_jitter puts its loop here instead)
.control
noise v(s1) vin dec 1 1e4 1e10
setplot previous
let inv_low = onoise_spectrum[0]
let inv_white = onoise_spectrum[6]
print inv_low inv_white
setplot next
noise v(s2) vin dec 1 1e4 1e10
setplot previous
let out_low = onoise_spectrum[0]
let out_white = onoise_spectrum[6]
print out_low out_white
.endc
.end
