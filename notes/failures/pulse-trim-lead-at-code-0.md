# pulse-trim-lead-at-code-0: the 8-bit trim lengthened smp's lead at code 0 by 4.6 ps

**Symptom.** The first 8-bit smp trim (0.30 fF unit, 1 switch fin per unit, the discharge of node lead, N38, at
12 fins for the larger ramp) put the rising edge's smp-to-pulse lead at code 0 at 19.6 ps at tt,
25.1 ps at ss and 15.8 ps at ff, against 15.0, 18.9 and 12.4 ps with the 6-bit trim (trim runs at
w = 3). Its span at ff, 75.3 ps, also had no margin over the 75 ps wanted.

**Cause.** Two loads on the ramp's start. The off switches' drains stay on lead at every code: 255
fins against 126, about 3.8 ps at tt. N38's gate (12 fins against 4) slowed sm_b, which the 4-fin
N141 pulls down as a window opens, so N37 turned on later and fought N38 longer: about 2 ps.

**Fix.** N141 is 16 fins, so sm_b falls fast whatever N38 weighs; N38 is 10 fins, which still
empties lead at code 255 to under a mV in about 0.63 ns at ss (the 6-bit trim took about 0.6 ns at
its code 63), well before the falling edge's window; the unit is 0.34 fF for 82.6 ps of span at ff.
The pulse bench then gives a lead at code 0 of 14.4, 17.9 and 12.0 ps at tt, ss and ff. A stronger
ramp (N37 at 12 fins) bought only 1.5 ps at tt and would need a larger unit and a larger N38.
