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
