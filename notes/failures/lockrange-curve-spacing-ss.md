# Injection curve at ss: the transient stops with pulses ten output cycles apart

**Symptom.** The lockrange bench's placement at ss stopped in the injection curve that the loop bench
fits (`loop_settling.fit_injection`: 12 phases on both crossings, a pulse every ten output cycles, two
passes): "settling_inj_r16_p0.sp: Timestep too small", at 36.36 ns of the first pass, "trouble with
node vf3#branch" (bank 2, fine 409, 52.9 ps pulse; scratch run of this bench on the ring of commit
2595816, build/dev/lr/ss-ring).

**Cause.** Not traced further. The step collapsed at a pulse edge in a run where the pulses meet the ring
at scrambled phases ten output cycles apart; the same deck with the pulses a reference cycle apart ran
through both passes.

**Fix.** The lockrange bench takes its own curve with one reference cycle (16 output cycles) between
pulses, the same phases, passes and tolerance otherwise (`injection_curve`). At ss, same codes and
width: beta from -0.534 to +1.308 rad folded, a predicted edge of 2.60 % below and 1.06 % above
(dual-edge), 5.3 minutes of one core (scratch run build/dev/lr/curve-ss). The loop bench's own fit is
unchanged and will meet the same stop at ss.
