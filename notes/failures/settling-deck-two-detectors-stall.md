# Settling run: both detectors as equations stalled the transient at ss

**Symptom.** With the tap per ratio, the settling run at ss stopped advancing at 2.335 us (about
cycle 580 of ratio 16): ngspice repeated the same time point until the bench's 30-minute limit. At
tt and ff the same deck ran in about 5 minutes.

**Cause.** The deck modelled both detectors, each a tanh of the held phase with its own latch, and
the record of the selected decision on top. Each is a sharp edge of the same held phase; at ss the
time step collapsed on one of them. Which edge was not found: the logic reads only the detector its
tap selects.

**Fix.** The deck models one detector, the decision of the tap in use at its null (as the deck did
before the second detector), and drives both detector outputs from its latch, inverted where the
tap reads that detector inverted; the other detector's outputs carry the same level, which the
logic does not read. The ss settling run then took 245 s (ratio 16 and ratio 8 locked, fine-code
span 1 at each).
