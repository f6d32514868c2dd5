* inj_curve: the ring under its bias at one (bank, fine) code, with the injection device across stage 0
*
* benches/ring_tuning.py (measure_injection_curve) appends the gate source (PWL: rectangular pulses at full
* swing, 2 ps edges, one every N output cycles, each placed at a chosen phase of the ring) and the transient
* that writes the differential output of stage 0; it reads each pulse's phase from the crossings before it
* and the phase correction from the crossings after it. Trap, at most 1/50 of the ring's period per step;
* the pulse edges are breakpoints.
.param wire_scale=1
.param bank=0 fine=0
.include "$ROOT/blocks/ring.spice"

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en vdd vring 0 bias
Xring p0 p1 p2 p3 n0 n1 n2 n3 bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vring 0 ring
* the injection device shorts stage 0's outputs while its gate is high
Xinj p0 n0 g 0 inj

* code bits at full logic swing: bit b of the decimal code
Vb6 bank6 0 {vdd*(floor(bank/64)-2*floor(bank/128))}
Vb5 bank5 0 {vdd*(floor(bank/32)-2*floor(bank/64))}
Vb4 bank4 0 {vdd*(floor(bank/16)-2*floor(bank/32))}
Vb3 bank3 0 {vdd*(floor(bank/8)-2*floor(bank/16))}
Vb2 bank2 0 {vdd*(floor(bank/4)-2*floor(bank/8))}
Vb1 bank1 0 {vdd*(floor(bank/2)-2*floor(bank/4))}
Vb0 bank0 0 {vdd*(bank-2*floor(bank/2))}
Vf9 fine9 0 {vdd*(floor(fine/512)-2*floor(fine/1024))}
Vf8 fine8 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
Vf7 fine7 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
Vf6 fine6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
Vf5 fine5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
Vf4 fine4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
Vf3 fine3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
Vf2 fine2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
Vf1 fine1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
Vf0 fine0 0 {vdd*(fine-2*floor(fine/2))}
* wire load on the gate net (it leaves the pulse generator)
Cwg g 0 {1f*cap_scale*wire_scale}

.ic v(p0)=0 v(n0)={0.9*vdd} v(vring)={0.88*vdd}
.options abstol=1e-9 vntol=1e-5
