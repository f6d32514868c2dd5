# pulse-refbuf-jitter-first-cut: a small reference buffer added 129 fs of jitter

**Symptom.** A first refbuf of two inverters, 8 fins and 4 fins, added 129 fs rms to the reference's
rising edge at tt with a 100 ps (10-90 %) input edge, against a budget of 30 fs (impulse sensitivity
times frozen-bias noise, benches/refbuf_jitter.sp and refbuf_noise.sp).

**Cause.** On a slow input edge the first stage's output integrates its channel noise for as long as it
takes to cross; the timing error goes as 1/(gm * C)^(1/4) of that stage and as 1/slope^(3/4) of the
input. 95 % of the variance came from the first stage's output node.

**Fix.** The first stage is 192 fins each side with 40 fF on its output (integrating over a longer
crossing), and the second stage 48 fins, so that its own noise on the slower ref_inv ramp stays the
smaller term: 27 fs at tt (22 fs from ref_inv, 15 fs from ref), 39 fs at ss, 20 fs at ff. Width alone
buys little (8 to 192 fins took 122 fs to 32 fs on the first node); the capacitor is cheaper than fins.
The buffer's power is 12 uW, its input 192 + 192 fins of gate.
