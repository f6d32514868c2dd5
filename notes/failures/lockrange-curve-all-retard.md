# lockrange-curve-all-retard: the injection curve at ss never advances the ring

**Symptom.** `python3 benches/lockrange_bench.py --corner ss` stopped before its edge searches:
"injection curve has no rising branch through zero". The pulse generator's pulse, measured in the
bench at width code 3, is 91 ps wide at half swing (ss, dual-edge cell). The curve taken with
ring_tuning.measure_injection_curve at that width, on the bench's codes (bank 2, fine 566,
free-running 4.0048 GHz), spans +0.99 to +2.58 rad a pulse: every pulse retards the ring. Pulses
8 and 16 output cycles apart gave the same curve. Yet the same codes locked at 250 MHz from a cold
start in the same bench with the ring 0.12 % fast, which a retard of at least 1 rad a pulse would
not allow.

**Cause: a wide pulse read modulo 2 pi.** The 91 ps pulse is more than a third of the output cycle
and nearly resets the ring's phase: over the curve's points, beta = theta + 1.0 rad within 0.1 rad at
11 of its 12 points, 0.28 rad at the twelfth (theta from 0 to 1.68 rad; build/dev/benches/lockrange-ss/curve, each pulse's crossings read again
with ring_tuning's own pulse response), so the ring leaves each pulse at about the same phase
whatever it met. Such a curve spans a whole half turn. A shorting injector acts alike on both
crossings, so a ring shifted by pi is the same lock state and beta counts modulo pi, in
(-pi/2, pi/2]; the bench took the values as read in (-pi, pi], where every point past pi/2 (2.58 rad
is -0.56 rad) showed as a retard. Folded, the code-3 curve spans -1.53 to +1.00 rad: it does
advance the ring.

**Fix.** Two changes in the bench:
- beta is folded into (-pi/2, pi/2] before the prediction (`fold_half_turn`, with tests: a phase
  reset read in (0, pi) predicts both sides, a curve shifted by pi predicts the same);
- the pulse width code is the one nearest the tt width (59.5 ps at code 3) at each corner, from the
  pulse chain's width deck, as the loop bench writes WIDTH. Widths per code at ss (rising edge,
  trim 0, `pulse_timing._width_run`, build/dev/dutyrange/widths-ss): 45.1, 60.5, 76.2, 92.2, 107.9,
  123.8, 139.6, 155.4 ps for codes 0 to 7; at tt 30.0, 39.8, 49.6, 59.5, 69.3, 79.1, 88.8, 98.5 ps.
  At ss the bench takes code 1 (61.0 ps in its own width deck, 59.1 ps in its cold lock).

**Result at ss, code 1** (`python3 benches/lockrange_bench.py --corner ss --folder
build/dev/dutyrange/lockrange-ss`, 29.1 minutes): the curve spans -0.47 to +1.53 rad and crosses
zero rising near theta = 2.5 rad.

| side  | predicted | locked at | not locked at |
|-------|-----------|-----------|---------------|
| below | 3.05 %    | 3.05 %    | 3.14 %        |
| above | 0.93 %    | 0.99 %    | 1.02 %        |

The below side's edge lies at the half-turn limit: two pulses a reference cycle can take off at most
pi (3.125 % of the output at ratio 16); past it the ring slips by pi (at 3.14 % below its phase
spans 3.135 rad over the four judged cycles). The above side is the narrow one, 0.99 % against the
0.8 % required.

**Still open.** The run was made before the restart's .ic lines left out the code, control and bank
and fine unit nodes (same codes throughout this bench, so those lines held what the sources drive).
ff and tt were not run.
