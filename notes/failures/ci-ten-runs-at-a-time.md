# Ten sign-off runs at a time made CI slower

Symptom: the CI run of 9fa3273 took 101 minutes, with the duty bench's ff run ending alone seven
minutes after everything else. With `signoff run -j 10` (commit a279985) the three duty corners
started at once, but at 101 minutes into that CI run the blocks bench at tt and ff, the loop bench
at tt and ff and the lockrange bench were all still running, where in the run of 9fa3273 only the
duty bench's last corner was left at that point. The blocks bench at tt and the loop bench at ff
then hit their 110-minute time-outs: SIGNOFF FAIL after 110 minutes, with 848 CPU minutes of user
time against 712, and `make test` beside it took 23 minutes against 12. The benches that finished
printed the same figures as in the run of 9fa3273, timings apart.

Cause: the sign-off is CPU-bound (712 CPU minutes on 8 cores), and its end is set by the long
serial chains: the blocks bench's injection curves (scatter pass, then the aimed pass, per ratio),
the loop bench's settling runs and transistor points, the lockrange bench's two rounds. Two more
runs at a time took about six threads' share of the cores from those chains for the first 70
minutes (the duty corners took 70.4, 69.3 and 75.4 minutes instead of 49.7, 40.0 and 32.7), so the
chains ended later than the duty bench's tail had; and with about 40 threads on 8 cores each
thread did less work per CPU second (848 CPU minutes for the same runs).

Fix: back to eight runs at a time, the default, which starts the long chains first. The CI time
is cut by making benches cheaper, not by reordering them: the candidates are in the README's CI
budget (the injection curves' ring codes from the tuning's coarse sweep, the reference path's kick
run split into decks side by side, the loop bench's error runs at 800 cycles, three judged spur
cycles).
