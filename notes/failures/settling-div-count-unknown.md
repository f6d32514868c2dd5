# settling-div-count-unknown: the lock flag never rose, the logic's divider count unknown

**Symptom.** First settling run at tt (behavioural ring and divider, the RTL through d_cosim, a
hand-set fit): the ring was held by injection from the 2nd cycle of INJECT, the fine code stood
still, the lock window was judged at cycle 90 after EN, and `locked` stayed low to the end.
Reading the register port in a debug run of the same deck: COUNT (0x0C) all bits unknown (the
dac bridge's half level on every bit), EARLY 64 of 128, MISSES 0, STATUS in TRACK.

**Cause.** The logic's div_clk domain (its divider count and that count's reset synchroniser)
is reset only by a div_clk rising edge while rst_n is low, or by a falling edge of rst_n. d_cosim
starts rst_n at 0 with no falling edge, and the ring (and with it div_clk) stands still until
bias_en rises after EN, long after rst_n is released. The count then stays unknown for ever, so
the window's count check is unknown and `locked` is never set.

**Fix (in the settling deck).** The behavioural divider gives one start-up edge (up at 0.5 ns,
down at 1.0 ns) while rst_n is low, as a divider's power-up transient would, and passes the
ring's divided phase only from 2.0 ns. The deck refuses a start-up edge that would come after
rst_n's release.

**Open.** The transistor loop deck has the same start: a ring off until bias_en and rst_n low
from 0 with no falling edge. Unless the TSPC divider's own power-up gives an edge while rst_n is
low, its count is unknown too and its lock flag cannot rise. The logic could take its div_clk
reset from rst_n as a level on the first rclk edges instead.

**Later fix (every deck that links the logic).** The register-port stimulus gives rst_n a
power-on fall at 0.5 ns, before the first reference edge, so every domain resets on that edge
with its clock still; the settling run's divider stays low while bias_en is low and gives no
start-up edge. A fall at 10 ps was missed: no output of the logic ever left its reset value.
