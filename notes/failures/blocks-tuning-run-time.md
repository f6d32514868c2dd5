# blocks-tuning-run-time: the ring tuning in its product loading took over an hour a corner

**Symptom.** With the detector, divider and output buffer on the ring's taps, the blocks bench's
sweep of all 128 bank codes at both fine ends was 776 ns of simulated time at tt and 1153 ns at ss,
about 100 minutes of one core at ss, past the bench's time-out.

**Cause.** The loads about double the devices of the sweep deck (the divider alone adds 127), a step
costs about twice as much, and the step is held at 3 ps for the detector and divider to start.

**Fix.** A coarse run at every 16th bank code (both fine ends) gives the ranges by interpolation; only
the codes whose range comes within 1 % of a plan frequency +- 1.2 %, and their neighbours, are then
measured, and the runs go two at a time in folders of their own. The bench took 22, 19 and 25 minutes
at tt, ss and ff in CI. The band overlap is taken over the measured codes only, so a code that the
interpolation misplaces by more than the margin would be missed.
