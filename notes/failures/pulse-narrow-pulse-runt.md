# pulse-narrow-pulse-runt: the narrowest pulse did not reach half the supply

**Symptom.** In the first cut of the dual-edge pulsegen (tt, trim 0), w=0 gave a pulse that peaked at
0.18 V on the injection gate, and w=1 one of 17 ps; w=2..7 stepped by 10.5 ps up to 81 ps.

**Cause.** The w ramp now starts from lead_b, the squared lead ramp, one gate before lead_sq starts the
pulse, and the pulse drives the committed 96-fin injection device (about 8 fF with its wire) where the
old cell drove 20 fins. With the old 0.75 fF base on the w ramp, the ramp ended the pulse before the
output stage had lifted the gate.

**Fix.** 4.0 fF fixed on each copy's w ramp (C27, C31): w=0 gives about 20 ps at tt and every code
clears vdd/2 (benches/pulse_timing.py, width run).
