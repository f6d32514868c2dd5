* ring_free: the ring under its bias, with the injection device (gate low), at one (bank, fine) code
*
*   python3 benches/simulate.py --corner tt benches/ring_free.sp --param bank=40 --param fine=512
*
* Figures: freq_ghz (over cycles 20..52 after start), power_mw (vdd times the supply current over the same
* cycles, header and ring), vring_v. Trap, at most 1/50 of the period the deck is told to expect (fexp).
.param wire_scale=1
.param bank=0 fine=0
.param fexp=4e9
.include "$ROOT/blocks/ring.spice"

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en vdd vring 0 bias
Xring p0 p1 p2 p3 n0 n1 n2 n3 bank6 bank5 bank4 bank3 bank2 bank1 bank0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vring 0 ring
* the injection device, gate low: its drain capacitance is part of stage 0's load in the product
Xinj p0 n0 g 0 inj
Vg g 0 0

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

* start: one side of stage 0 low, vring near its working value (the header then settles it)
.ic v(p0)=0 v(n0)={0.9*vdd} v(vring)={0.88*vdd}
.options abstol=1e-9 vntol=1e-5
.csparam fexp={fexp}
.csparam vsup={vdd}
.control
let tper = 1/fexp
let tmax = tper/50
let tstop = 60*tper + 2e-9
tran $&tmax $&tstop 0 $&tmax uic
let vd = v(p0)-v(n0)
meas tran tper32 trig vd val=0 rise=20 targ vd val=0 rise=52
meas tran t20 when vd=0 rise=20
meas tran t52 when vd=0 rise=52
meas tran idd avg i(Vdd) from=$&t20 to=$&t52
meas tran vring_v avg v(vring) from=$&t20 to=$&t52
let freq_ghz = 32/tper32/1e9
let power_mw = -idd*vsup*1e3
print freq_ghz power_mw vring_v
.endc
.end
