# The detector's .noise deck finds no operating point at ff

Symptom: in the CI run of 4cda1b9 the blocks bench stopped at ff, 51 minutes in, with
"bbpd_noise.sp: Error": the .noise analysis aborted ("Timestep too small; frequency = 0: trouble
with node xdut.t2"), every branch current NaN. Every row of the blocks bench at ff printed no
figure. The same deck ran at tt and ss.

Cause: the deck froze only the main latch (o1p, o1n, a1, b1 held). The rest of the detector was
left to the operating-point solver: the quadrature latch with qp high and qn low leaves b2
floating behind two off devices, and both write latches (er/ebr, ef/ebf) see their PMOS stacks
off (o1p = o1n = vdd) and keep only their cross-coupled inverters, a bistable pair whose
metastable point the solver chases. At tt and ss leakage ties the floating nodes down and the
solver lands on the metastable point (er = ebr = 0.346 V at tt); at ff and -40 C leakage is
orders smaller and Newton fails. Tried on a copy of the CI deck: `.option rshunt=1e12`;
`itl1=1000 itl6=1000 gminsteps=100 srcsteps=100`; `gmin=1e-9`; nodesets on the latches' nodes:
all fail the same way. KLU finds a point, but ngspice's .noise does not run with KLU.

Fix: the deck holds the quadrature latch resolved (o2p at vdd, o2n at 0, as qp high leaves it)
and both write latches on a previous decision (er, ef at vdd). None of them reaches the measured
currents: they touch a1 and b1 only through dec1's device, whose gate sits at 0 with o1p = o1n =
vdd. The input-referred noise at tt is unchanged to every printed digit (1.0439 mV over a 10 ps
aperture, before and after); ff now gives 0.812 mV and ss 1.430 mV (development runs of the
function alone).
