# ring-fine-switch-leakage: slvt fine switches made the fine load drift after it was switched

**Symptom.** At tt, after fine 511 -> 512, the ring ran 2e-5 (about one LSB at 2 GHz) faster than
settled for some 20 ns, so the carry 511 -> 512 read 0.25 LSB instead of 1 (DNL -0.75). At ff, after
fine 1023 -> 0, the same sign, still 3e-6 after 50 ns. At start-up a similar 4e-5 drift lasted about 100 ns.

**Cause.** An off fine unit's node x floats (its swing is about 60 mV). Where x dips below vss the off
switch conducts in weak inversion. That conductance G on x changes the series capacitance the ring sees,
in the second order of G / (omega Cp). After a switch opens, x starts at 0 V and drifts over the switch's
own leakage time to its level, about +11 mV at tt, and the load drifts with it. With slvt switches
(1 nA a fin at tt) G is about 0.1 uS a least unit and the drift is about 0.1 % of the bits switched.

**Fix.** rvt fine switches (20 nm, same fins): leakage and G two decades lower, the effect four. After
511 -> 512 the carry reads 1.07 LSB; after 1023 -> 0 at ff the next code is within 1.4e-6 of settled.
The on-resistance rises 18 %, which leaves R*C about 2 ps.
