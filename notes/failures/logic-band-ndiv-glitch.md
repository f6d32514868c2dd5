# N left the ratio for one cycle when a band search began

Symptom: a band search of ratio 16 after a loss of lock put ndiv = 8 on the divider for one
reference cycle.

Cause: ndiv in BAND came from the band search's entry index, which takes its start one clock
after the sequencer enters BAND and still held its reset value.

Fix: the band search always works on the ratio in use, so ndiv is the ratio in use in every
state.
