# pulse-held-low-glitch: the held-low pulse rose 47 mV with en low

**Symptom.** pulse_enable (tt) with en low: the pulse, which must stay low, peaked at 47 mV on each
reference edge.

**Cause.** pulse_b still switches with en low (smp keeps running from it), and its edges couple into
the pulse node through the gate-drain capacitance of the output NOR's 18 fins (N17, N18). The 1-fin
hold-down N19 could not hold the node against it. Moving the en pMOS to the output side of the stack cut
the glitch to 30 mV but slowed the leading edge by 2.5 ps and shrank the narrowest pulse to 18 ps;
an nMOS emptying the stack's middle node changed nothing (the charge was not there).

**Fix.** N19 is 4 fins: 21 mV at tt, 16 mV at ss, 27 mV at ff (pulse_peak_off_mv), far below the
injection device's threshold; the leading edge moved by 0.07 ps.
