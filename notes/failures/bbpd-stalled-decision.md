# bbpd: a decision taken before the crossing stalled half-way

**Symptom.** In the 32-copy mismatch bench at tt, some copies held early = 1 at every sampling
instant. Their tap latch had split (o1n at 0.69 V) but its winning output o1p stopped at about
0.23 V, and the pMOS stack it drives could not overwrite the hold latch (eb reached 0.15 V).

**Cause.** A StrongARM latch's winning side discharges through its own input device. When the
sample is taken just before the crossing, the winning input is the falling tap, which reaches
0 V about 12 ps later and switches its device off before regeneration is complete. The ring's
taps swing rail to rail at the sampling instant, unlike a comparator's held input.

**Fix.** A NAND of the tap latch's outputs (dec1) switches an nMOS that joins the input pair's
drains (a1, b1) once one output has fallen under the NAND's threshold: the winning side then
discharges through whichever input device is still on. A first try took the join from the
quadrature latch's decision instead; that latch decides earlier, the join cut the tap latch's
sampling window and reversed slow decisions, so the join is timed by the tap latch itself. The
aperture moved later by about 0.7 ps; mismatch sigma stayed near 0.16 ps.
