# ring-injection-advance-limit: the injector cannot advance the ring by 1 rad

**Symptom.** At ss, ratio 16, beta(theta) of the shorting injector reached +1.51 rad (taking phase off
the ring) but only -0.51 rad (giving phase to it), with 48, 96, 128 or 160 fins and 20 to 60 ps pulses
(-0.50 to -0.56 in every case). The asked-for 1.0 rad on both sides is not met on the advance side.

**Cause.** A short holds stage 0's outputs together; when it lets go, stage 0 resumes in the direction
its inputs (stage 3) set. It can only cross early if stage 3 has already switched, which happens one
stage delay (a quarter of a half period: 0.79 rad of the output) before stage 0's own crossing, less the
time stage 0 takes to move off zero. So the advance is bounded by about 0.6 rad in a four-stage ring,
whatever the injector's size; taking phase off (delaying a crossing that has happened) has no such bound.

**Fix.** None in the circuit; a sizing choice and a note for the loop. 96 fins (more add nothing) at
50 ps give a span of 2.0 rad, so a locking range of about 2.0 % at ratio 16 in total, but asymmetric
(+1.5 % / -0.5 % around the zero of beta). The tracking loop must centre the ring in that span, that is
hold the detector's null where beta is about +0.5 rad, to get +-1.0 %.
