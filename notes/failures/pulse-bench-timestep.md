# pulse-bench-timestep: the pulse bench stopped at a breakpoint with a 2 ps step

**Symptom.** pulse_timing at tt with `.tran 1p ... 0 2p` stopped with "Timestep too small ... trouble
with node ven#branch" at 6.1 ns (a reference edge's breakpoint); with the stop time moved to 5.5, 6.0
or 6.09 ns it stopped exactly at the stop time. A bench that tied a gate-only pMOS load's drain and
source to vdd also left the DC solution singular (n.x0.nclkp#t).

**Cause.** Not traced into ngspice. The same deck ran at a 1 ps and at a 3 ps largest step, and the
timing of one edge agreed between them; the failure came at the first breakpoint after about 5 ns
whatever the circuit did there.

**Fix.** The pulse benches run at a 3 ps largest step (about 1 s of one core per simulated ns per
chain at tt). The detector's and register's gate loads are nMOS gates only (the pMOS gates counted as
nMOS fins), with their channels on 0 V sources.
