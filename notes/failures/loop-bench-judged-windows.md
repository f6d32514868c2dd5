# Two of the loop bench's judgements read the wrong window

Symptom: (1) the first settled rows, each latch (then both together) reading early and late within
the last 32 cycles, failed at ss and ff on a settling run whose lock, frequency and fine code were
steady; (2) the transistor cycles' fast part showed -328 ppm with the ring's phase steady to 0.12 ps.

Cause: (1) the settling run has no noise, so the bang-bang dither is a limit cycle of one fine code
(or one skew code), each side held for up to 50 cycles: 32 cycles can sit wholly on one side.
(2) the fine code moved to its slow value a quarter cycle before the fast part's last judged edge,
so the part's frequency window took in the ring's retiming.

Fix: (1) the settled rows read the fine code's span over the last 96 cycles (at most two codes);
(2) the fine code moves a quarter cycle into the settling cycle between the two parts.
