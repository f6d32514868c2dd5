# Two cycles a code in the ring's sweep left a code short of crossings

Symptom: to cut the blocks bench's time, the sweep over the plan's bank codes measured two ring
cycles a code (settle 1.2, spare 0.6 estimated periods) instead of three; at ss the run stopped:
"code (1, 1023) gave 2 crossings, 3 needed".

Cause: the window after the settling time was 2.6 estimated periods, and three crossings need
three whole periods whatever the phase; the estimate runs up to 8 % long.

Fix: back to three cycles a code (settle 1.5, spare 0.8); the time went elsewhere (the detector's
mismatch run at 16 seeds, the injection curves on codes of their own).
