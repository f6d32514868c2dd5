# loop-bench-bank-fit: the first bank estimate landed at 75 for a code near 19

**Symptom.** The loop bench's fine run at tt started at bank 75 and counted 10 crossings where 17 were
needed: the ring there ran near 1.9 GHz, not 4 GHz.

**Cause.** The range run measured (0, 0), (64, 512) and (127, 1023), and a fit of period = a + b bank +
c fine through them. The three codes lie almost on one line in (bank, fine), so the fit was
ill-conditioned: it gave c = 3 ps a fine LSB and a negative b. A search that stepped the bank on a
fine code outside its range also stepped it the wrong way.

**Fix.** The period is fitted as a straight line in the load, bank + fine / 460 (one bank code's load
in fine LSBs, by design), through the three codes; the first guess at tt is then 18 and the run
settles on 19. A fine code above the range moves the bank up (more load), one below moves it down, by
the fine codes missing over 460.
