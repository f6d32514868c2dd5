# A pull-in longer than one window ends in a loss of lock

Symptom: in pullin_tail_after_hop, with the stand-in's injection slope cut to 0.02 for 400
cycles after the hop, the second window after the hop was again all early with the fine
code saturated high, and the loop returned to BAND.

Cause: the logic excuses only the first window after a hop (R5). With a weak slope beta the
static phase offset of a small frequency error, N df / beta, is large, so the signs stay
one-sided as long as the injection stays weak.

Fix: none in the logic. A real pull-in has a time constant under 2 reference cycles (slope
0.5 to 1.2, in the architecture's section Budgets), far shorter than a window (W >= 64). The
case weakens the injection for 140 cycles, the first window only; the limit stands in the
section Known limits of "kokinj logic: ports, registers and sequencer".
