# Band search halted at ratio 8 on a ring it can reach

Symptom: a cold start at W = 64 on the model's ring ended in HALT at ratio 8, band flag set,
the bank at 113 where the ring needs 115.

Cause: one count in 64 cycles is 1.6 % of frequency, about three bank steps at ratio 8
(0.56 % each). The coarse bank search stopped up to three codes off, and the fine range
(0.86 %) cannot absorb that, so the centred fine code fell outside 0..1023.

Fix: when the centred fine code is outside the range, the bank walks by the measured steps
until it fits and the long windows are measured again at the new bank (at most twice). At
W = 256 the walk is rarely needed; each walk costs five long windows.
