# loop-bench-step-size: the whole deck stops at steps of 4 ps and more

**Symptom.** The first loop bench ran every deck of the whole transistor deck at a 2 ps largest step:
about 9 s of one core per simulated ns at tt (36 s a reference cycle), so a warm start of 150 cycles
after 15 cycles of register writes would have needed about 100 minutes, past the bench's time-out.
Raising the step to 4 or 5 ps stopped the transient at the first reference edges at tt and ff with
"Timestep too small" on `ref_in` or `xtop.xrefbuf.ref_inv`; ss ran. A 100 ohm source resistance,
100 ps reference edges, `method=gear`, `itl4=100`, `gmin=1e-10`, `chgtol` up to 1e-12 and
`trtol=20` each failed the same way. KLU ran at 5 ps at tt once but not as a rule.

**Cause.** Not traced to the device. A time step costs about 20 ms whatever its size (about 480 BSIM-CMG
instances through OSDI), so the run time is the step count; the failing edge is the reference
buffer's first stage (192 fins on 40 fF), the stiffest node of the deck.

**Fix.** Every deck of the loop bench runs at 3 ps (7.2 s a simulated ns at tt), the step at which
the ring benches also run, so that the codes found in the calibration runs hold in the loop run.
The calibration runs were cut to three: one through the range's ends and middle (a linear fit of
the period in the load places the bank), one of two fine codes at that bank, one of eight locked
reference cycles for the detector's trim. The loop run itself is 15 cycles of writes and 100 after
reset, enough for the first lock window (W = 64) to close.

**Still open at ff.** At ff (-40 C) the whole deck stops at the first reference edges at 3 ps and at
2 ps too; 1.5 ps runs (14.7 s a simulated ns, so a loop run would need about two hours). Cut down, the
reference buffer alone and the pulse generator alone (ideal reference) both run at 3 ps; the two
together stop at 3 ps unless reltol is 1e-4, and the whole deck stops even then. `method=gear`,
`trtol=1`, `abstol=1e-10 vntol=1e-7` and a 200 ohm source did not help. The loop bench therefore fails
at ff, and its ff rows are listed as open.

**The reference's source.** Driven at 49 % duty through 50 ohm, as the loop bench should drive it, the
whole deck ran 13 ns at tt and ss at 3 ps with fixed codes and injection on, but the loop bench's
first deck (injection off, codes at the range's ends) stopped at tt at the second reference edge
("timestep too small" on `ref_in`). The decks went back to the ideal source at 50 % duty with 50 ps
edges, with which every deck of the bench ran at tt and ss; the source impedance and the 49 % duty
are listed as open.

**Closed.** Both open items had one cause, the default charge tolerance, which left the step
control off (notes/failures/loop-bench-charge-tolerance.md). With `chgtol=1e-17` the decks run at
ff and through the 50 ohm source at 49 % duty, at a 5 ps largest step.
