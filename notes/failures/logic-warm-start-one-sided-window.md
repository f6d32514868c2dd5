# The warm start locked a window late on the example ring

Symptom: cocotb case warm_start (lock and oe one blanking and one window after TRACK) failed
once the model's injection curve became straight lines between its samples; 22 of 23 cases
still pass.

Cause: the case preloads the example ring's free-running codes and its best trim. With the new
curve the trim leaves 0.63 ps between the detector's null and the injection's neutral point,
against a detector sigma of 0.6 ps, so the first window's decisions are one-sided while the
tracking (about 145 cycles of time constant at k = 0) pulls the ring over, and the lock
detector's balance test holds lock back for a window.

Fix: none yet. The case stays in as a listed miss (signoff/pending, logic_bench). Either the
documented warm-start timing allows a second window, or the warm start restores the tracked
codes that a locked part read back, so that the first window is balanced.
