* ring_startup: the ring and its bias from en low: start, run, stop; and escape from the latched common mode
*
*   python3 benches/simulate.py --corner ss benches/ring_startup.sp [--param state=1]
*
* state=0: everything at 0 V, en rises at 2 ns, falls at 30 ns. state=1: en high from the start, the ring's eight
* nodes preset in the latched common-mode pattern of the 8-inverter loop (p0 = n0 = high, p1 = n1 = low, ...;
* one node 20 mV off so the simulator's symmetry is broken, as mismatch breaks it in silicon).
* A 0.1 fF extra on p0 stands in for mismatch in both (the netlists are exactly symmetric otherwise).
* Figures: swing_on_v (peak-to-peak of p0 - n0 over 20..30 ns), freq_on_ghz (over 20..30 ns), vring_on_v,
* swing_off_v (peak-to-peak of p0 - n0 over 45..50 ns, after en fell at 30 ns), vring_off_v (at 50 ns).
.param wire_scale=1
.param state=0
.param bank=64 fine=512
.include "$ROOT/blocks/ring.spice"

Vdd vdd 0 {vdd}
Ven en 0 pwl(0 {vdd*state} 2n {vdd*state} 2.05n {vdd} 30n {vdd} 30.05n 0)
Xbias en vdd vring 0 bias
Xring p0 p1 p2 p3 n0 n1 n2 n3 bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vring 0 ring
Cmis p0 0 {0.1f*cap_scale}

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

* latched common mode (state=1): p0 = n0 high, p1 = n1 low, p2 = n2 high, p3 = n3 low, n1 20 mV off
.ic v(p0)={0.6*state} v(n0)={0.6*state} v(p1)=0 v(n1)={0.02*state} v(p2)={0.6*state} v(n2)={0.6*state}
+ v(p3)=0 v(n3)=0 v(vring)={0.6*state}
.options abstol=1e-9 vntol=1e-5
.control
tran 2p 50n 0 2p uic
let vd = v(p0)-v(n0)
meas tran swing_on_v pp vd from=20n to=30n
meas tran vring_on_v avg v(vring) from=20n to=30n
meas tran per10 trig vd val=0 rise=1 td=20n targ vd val=0 rise=11 td=20n
let freq_on_ghz = 10/per10/1e9
meas tran swing_off_v pp vd from=45n to=50n
meas tran vring_off_v find v(vring) at=50n
print freq_on_ghz
.endc
.end
