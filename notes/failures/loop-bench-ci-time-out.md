# The sign-off ran past CI's two hours

Symptom: the landing CI of commit 8dc9364 stopped at its 7200 s limit. In the sign-off run of
cf00f50 the loop bench took 97 minutes at ss and 138 at tt, and had not ended at ff; the whole
run was well past the 90 minutes that CI should take.

Cause: the loop bench ran the whole transistor deck with the logic from reset: four calibration
decks (range, two fine, alignment; 58 minutes at tt) and a loop deck of 48 reference cycles
(80 minutes). A whole-deck reference cycle costs about 140 s of one core at trtol 1, and the
logic through d_cosim holds the deck at trtol 1 and breaks its steps at every digital event.
The specification asks for two runs in place of one where the run to lock passes 30 minutes a
corner; the settling run was built but not in the bench.

Fix: the loop bench is the two runs (benches/loop_bench.py). The settling run is fitted to the
ring's, injector's, pulse generator's and detector's own benches at the corner (the detector's
sign deck and the injection deck, about a tenth of the whole deck's cost a point); the ten
transistor cycles run the whole deck without the logic, with the reference from an ideal
source as the sign deck's and ngspice's default trtol (64 s of one core a reference cycle at tt,
from 139 s). The sign bench's decks are the bench's own, so the sign bench leaves the
configuration. 28 minutes at tt with the blocks bench beside it. The transistor loop with the
logic is `make loop-transistor`.
