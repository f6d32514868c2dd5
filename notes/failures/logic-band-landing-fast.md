# Band search landed fast by half a count

Symptom: in cold_start_to_lock (W = 128) every ratio's base codes left the ring 0.19 % to
0.62 % fast, never slow.

Cause: the binary search keeps a trial bit when the window counts more than W, so it stops on
the last code that still counts W + 1: on average 1/(2W) fast, up to 1/W.

Fix: after the fine gain is measured, the search adds that half count back in fine LSBs,
(1023 2^GWIN) / (2 (c(b,0) - c(b,1023))), rounded. The landing became -0.27 % to +0.17 % in
the same case.

Later the fine code is centred on a count over the band window (P3), which replaces this
correction.
