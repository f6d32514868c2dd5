# The sign-off's tt loop bench stopped at its own deck limit

Symptom: the sign-off run of commit b9dba22 failed although every miss but one was listed: the
loop bench at tt gave no figure for first_lock_typical and power. A run of the same bench alone
at tt (signoff sim, on a machine loaded by other runs) stopped the same way: ngspice was still
in the loop deck after 80 minutes.

Cause: the bench stopped its loop deck after 80 minutes of wall time. With every bench of the
sign-off side by side on 8 cores (about 25 ngspice runs at the start), a whole-deck reference
cycle took about twice its 75 s of one core, and the deck of 48 cycles did not end in time.
Two stretch rows on the open list (jitter_reference, lock_range_predicted) also failed the
run: signoff notes a stretch row with no figure rather than failing it, so nothing failed under
them.

Fix: no deck has a wall-time limit of its own; the bench's minutes in the configuration (150 for
the loop) bound it. The other benches run at a lower priority (nice) so that the loop's chain
of decks keeps whole cores. The two stretch rows are the project's own open items.
