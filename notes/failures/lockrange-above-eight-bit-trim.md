# Lock range above the free-running frequency fell at ss with the eight-bit trim

**Symptom.** lock_range_above at ss fell from 0.93 % to 0.71 % (limit 0.8) in the sign-off run of
the change that brought the eight-bit trim; below it stays at 2.95 %, and the range predicted from
the fitted injection strength is 2.85 %.

**Cause.** Not found yet. The lockrange deck has no second detector (one bbpd, clock held low), so
the change under it is the pulse generator: the deck sets the trim at its middle code, 128, whose
ramp carries about three times the trim capacitance of the former middle, 32, and the pulse comes
from the same shared ramp.

**Fix.** None yet: the next run compares the pulse's width and shape at the two trims and the
injection curve at ss before and after. Listed in signoff/pending (lock_range_above).

**On the whole deck.** The bench now runs the whole deck (both detectors clocked, dummy gates, the
divider and the output buffer as in the product) with trim, tap and skew where the logic's searches
put them, and brackets each edge. At ss (scratch run of this bench, commit c69f6b4 and the search of
48097ba, on the ring, bank and bias of commit 2595816; width code 0, 52.8 ps; tap 2, trim 36, skew 132;
neutral codes bank 2, fine 422) the side above locked at 1.115 % and slipped at 1.191 % (phase span
0.076 rad and 5.97 rad over eight judged cycles), against 1.064 % predicted from the injection curve.
The cause of the earlier 0.71 % stays unfound: that deck and its three-test grid are gone.
