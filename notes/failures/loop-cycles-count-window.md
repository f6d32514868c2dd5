# loop-cycles-count-window: the count row failed at tt on a locked ring

**Symptom.** cycles_count read 0 at tt in the sign-off runs of bf1b168 and 46d0331 while ss and ff
read 1. The transistor cycles at tt (`signoff sim signoff/kokinj.toml loop --corner tt`, on
46d0331) counted 16 ring and output edges in every reference cycle but two: 17 in the last slow
cycle and 15 in the first after the 20 ps reference step. The divider gave one edge every 16 ring
cycles throughout, the phase spread over the slow cycles was 0.38 ps and the step settled within a
cycle (1.16 ps, then 0.01 ps).

**Cause.** The bench, not the loop. Each count window began half an output period before the
ring's first crossing after that cycle's reference edge. At tt the ring crosses 18 ps after the
edge; the step moves the edge 20 ps later, past that crossing, before the next pulse can move the
ring. The first crossing after the stepped edge is then the next one, a whole output period on, so
the window before it held one edge too many and the window after it one too few. At ss and ff the
crossing sits further behind the edge and the step did not pass it.

**Fix.** The windows now hold the ring's locked phase in their middle: every bound is its reference
edge plus the ring's mean lag over the five fast cycles, less half an output period
(`loop_bench.count_bounds`, with a test of an 18 ps lag and a 20 ps step). Read again from the
same run's waveform, every cycle counts 16 ring and 16 output edges.

**Second miss, at ss.** With the windows about the ring's phase, ss read 0 (`signoff sim ... loop
--corner ss`, after the fix above): the ring counted 16 in every cycle, the output 15 and 17 in
three. The output lags the ring by about 120 ps at ss, half an output period, so its edges sat on
the ring's window bounds. Each signal is now counted in windows about its own locked phase (the
output's own mean lag over the same five cycles); read again from that run's waveform, the ring
and the output give 16 in every cycle.
