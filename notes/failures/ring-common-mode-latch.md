# ring-common-mode-latch: a weak stage latch let the ring rest in a latched common mode

**Symptom.** With the stage latch at a third of the drive inverters (24 and 8 fins), a ring started
with its nodes in the pattern p0 = n0 high, p1 = n1 low, p2 = n2 high, p3 = n3 low (one node 10 mV off)
stayed there at tt, ss and ff: no oscillation. Started from a supply ramp it oscillated, but only
because the start was not symmetric.

**Cause.** Without the latches the eight inverters form one loop of even length (p0, n1, p2, n3, n0, p1,
n2, p3), which has two stable static states in which every stage has both outputs equal. Each stage's
latch must be strong enough to pull its two outputs apart against the drive inverters that hold them
equal; at a latch/drive ratio of 0.5 and below it is not, and the state is stable.

**Fix.** Latch at 0.68 of the drive (28 and 19 fins): the state escapes at every corner (the ring
oscillates from it within a few ns, bench ring_startup with state=1). Threshold found between 0.5 and
0.58. The stronger latch costs about 10 % of frequency at the same current; the drive was resized for it.
