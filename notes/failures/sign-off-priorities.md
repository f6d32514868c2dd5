# Benches at a lower priority starved past their time-outs

Symptom: in the sign-off run of 3618249 (clean clone, 8 cores, 81 minutes) the loop bench had not
ended at tt and ff after its 75 minutes (ss ended at 73), and the logic bench, 8 minutes alone,
had not ended after its 40; every row on them gave no value.

Cause: the blocks bench ran at normal priority, the loop and lockrange benches at nice 5 and the
logic and pulse benches at nice 10, with about 20 ngspice runs on 8 cores for the first hour. A
niced bench got a small share: the loop bench's decks ran 2.3 times slower than alone (its
critical chain of sign-deck searches and neutral probes took 43 minutes against 13), and the
logic bench's cases hardly ran.

Fix: every bench at normal priority, the loop bench's four first jobs side by side, its
time-out 110 minutes. The whole run is then bounded by its total work, about 620 minutes of one
core, not by a starved chain.
