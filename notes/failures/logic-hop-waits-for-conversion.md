# First hop after a warm start waited 20 cycles

Symptom: in hop_every_pair the first hop (16 to 15) took more than 12 reference cycles to
reach the divider.

Cause: a warm start reloads the drift, so every entry's fine offset (drift over fine gain)
must be converted again; a hop waits until its target's conversion is current, and the
converter finished the conversion it had started for another entry first (10 cycles) before
taking the target (10 more).

Fix: while a hop waits, a conversion for any other entry is abandoned and the target's starts
at once; a stale conversion (new gain or reloaded drift) restarts at once too. The first hop
now reaches the divider 12 edges after the write, every later one 2.
