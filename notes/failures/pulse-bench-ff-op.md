# pulse-bench-ff-op: no DC solution for the pulse bench at ff

**Symptom.** At ff (-40 C) every pulse_timing deck stopped before its first time point: dynamic and true
gmin stepping and source stepping failed, then "Transient op failed, timestep too small" on ref_in. An
`rshunt` of 1e12, reltol 1e-4, a 1 mohm source and a capacitor in place of the injection device each
failed the same way; tt and ss solved.

**Cause.** Not traced. At -40 C the switched capacitors behind off slvt switches (and the node behind
the centring ramp's off dummy switch) have almost no DC path, which is the likeliest reason.

**Fix.** The benches ramp their supplies up from 0 V in 50 ps and start the transient from there
(`uic`); the first measured edge comes 2 ns later, when every ramp and window has settled. The decks
now run at every corner.

**Later.** With the shared smp-to-pulse chain (one lead ramp, one set of trim and w caps) every deck
of benches/pulse_timing.py (width, trim, skew with its dither cases, enable) runs at ff from the same
supply ramp; run `python benches/pulse_timing.py --corner ff --seeds 0 --jobs 2`.
