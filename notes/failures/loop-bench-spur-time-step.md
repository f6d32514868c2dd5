# The spur points' figure moves with the time step

Symptom: the whole deck at ss's -2.6 ps operating point (the spur row's worst: bank 1, fine 685,
trim 36, skew 172, width code 0; the codes of the run of 681f975), run again at finer steps and
a tighter tolerance, reads a larger spur at 2 f_ref. The bench runs it at a largest step of 3 ps
and ngspice's reltol of 1e-3.

| largest step | reltol | spur at f_ref / 2 f_ref / 4 f_ref, dBc | lag behind the edge, ps | CPU, s |
|---|---|---|---|---|
| 3 ps (the bench) | 1e-3 | -37.48 / -34.97 / -45.37 | 92.93 | 117 |
| 2 ps | 1e-3 | -37.33 / -33.41 / -43.11 | 92.11 | 143 |
| 1.5 ps | 1e-3 | -37.33 / -32.98 / -42.46 | 91.81 | 163 |
| 1 ps | 1e-3 | -37.23 / -32.65 / -41.98 | 91.59 | 227 |
| 0.5 ps | 1e-3 | -37.14 / -32.45 / -41.68 | 91.44 | 616 |
| 3 ps | 1e-4 | -37.26 / -32.90 / -42.34 | 91.71 | 294 |
| 1 ps | 1e-4 | -37.17 / -32.62 / -41.93 | 91.54 | 325 |

At 5 ps the +2.6 ps point's spur at 2 f_ref read -37.31 dBc against -40.95 at 3 ps and -40.49
at 2 ps, for the same CPU: the step is mostly set by the truncation error there, not by its
largest value.

Cause: the spur at 2 f_ref is a phase modulation of about 1.9 ps at 4 GHz, and the ring's lag
behind the reference edge itself moves 1.5 ps between the 3 ps and the 0.5 ps runs. At 3 ps the
steps cross the pulse's and the ring's edges too coarsely for figures of a picosecond; halving
the step still moves the row's figure by 0.2 dB at 1 ps. Extrapolated in the step, the figure
lies near -32.2 dBc, at the row's limit of -32.

Fix: not made; the cut of the loop bench's cost leaves the point decks at 3 ps. The spur row's
figure at ss (-34.97 dBc, CI run of 9fa3273) is not converged in the time step: a step of 1 ps
or less is needed (about twice the point decks' CPU at 1 ps, five times at 0.5 ps), and the
other whole-deck figures run at 3 ps (the sign test's spurs, the model's step, the lock range)
have not been checked against a finer step.
