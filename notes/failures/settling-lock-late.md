# The settling run's lock flag rose in its last window

Symptom: the settling run at ss raised the lock flag at cycle 218 of 224 after EN, at tt at 154;
at ff (trim held at its end, 63) it would not have risen at all within 224.

Cause: the lock flag needs a window whose decisions are balanced. The detector's null sits where
the transistors put it (the trim's residual, 0.3 to 1 ps), and with the injection's slope near 1 a
locked phase 0.5 ps off the null asks for about 200 ppm of free-running offset: the fine code
walks 4 to 8 codes at the tracking's fastest rate, about 1 ppm a cycle, before a window balances.

Fix: 600 cycles at ratio 16 (ff: lock at cycle 282, ss 218). The lock time after a warm start
follows the trim's residual; the trim search's step (0.5 to 1.2 ps a code) bounds it.
