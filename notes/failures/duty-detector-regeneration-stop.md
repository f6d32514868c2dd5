# duty-detector-regeneration-stop: the duty deck stopped as the detector's latch fired

**Symptom.** The duty bench's deck (reference path, injection, ring with its product loads, output
buffer) stopped at random with "Timestep too small ... trouble with node ref_in", always about
0.21 ns after a reference edge, at 3 ps steps. Both seeds of the first try failed at tt, and the
nominal deck failed at one fine code and ran at another. 4 and 5 ps steps failed at the first edge.

**Cause.** Not the reference input, whatever the log names: 0.21 ns after each edge is the instant
smp rises and the detector's StrongARM latches evaluate. The same deck with the detector's clock
tied low ran through the failing instant; with the latches' inputs swapped (p1/n1 on the main latch)
it still stopped. Tried without effect on the case that failed: reltol 1e-4, itl4 50, rshunt 1e9,
method gear, trap with xmu 0.4 (each passed one case and failed another).

**Fix.** In the duty and lockrange decks the detector is the ring's load with its clock held low
(precharged), as in the ring tuning deck: its input gates load p1/n1 and p3/n3, its kickback at the
two samples a reference cycle is left out of the duty and the locking range. The reference source
has the slowest edges the specification allows (100 ps) through 50 ohm, with no pad capacitor.

**Still open.** The whole-deck benches clock the detector with smp and may meet the same stop.
