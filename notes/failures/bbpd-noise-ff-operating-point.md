# The detector's .noise deck finds no operating point at ff

Symptom: in the CI run of 4cda1b9 the blocks bench stopped at ff, 51 minutes in, with
"bbpd_noise.sp: Error": the .noise analysis aborted ("Timestep too small; frequency = 0: trouble
with node xdut.t2"), every branch current NaN. Every row of the blocks bench at ff printed no
figure. The same deck ran at tt and ss.

Cause: not found yet. At ff and -40 C the deck's operating point fails (dynamic gmin, true gmin
and source stepping all fail) at the tail node t2 of the detector, with the main latch's
outputs and integration nodes held by ideal sources and the quadrature pair's inputs at their
extremes.

Tried on a copy of the CI deck: `.option rshunt=1e12`; `itl1=1000 itl6=1000 gminsteps=100
srcsteps=100`; `gmin=1e-9`: all fail the same way. KLU finds a point, but ngspice's .noise does
not run with KLU.

Next: hold t2 or the quadrature latch's internal nodes at their transient values at the start
of integration (from the detector's own transient at ff), as the main latch's nodes are held;
the rows of the blocks bench at ff are listed until then.
