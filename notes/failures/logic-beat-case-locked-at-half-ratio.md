# The beat-note case locked at N + 1/2

Symptom: beat_note_no_lock, with the stand-in ring forced 2 % above 16 f_ref, saw one-sided
detector signs (early count 0) instead of a beat.

Cause: a shorting injector locks on a 125 MHz grid (N and N + 1/2). At N = 16, +2 % is
16.32 f_ref, 0.18 of an output cycle a reference cycle from 16.5, inside the stand-in's
locking range (0.2): the ring locked at N + 1/2 and only its count (W + W/2N) was wrong.

Fix: the case beats at N + 1/4 (1.56 % at N = 16), outside both locking ranges; its signs
balance and its count reads W + 2. A real beat needs the ring between the locking ranges of
N and N + 1/2, a gap of 0.7 % at N = 16 with the design range of +-1.2 %.
