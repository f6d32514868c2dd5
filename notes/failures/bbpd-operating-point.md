# bbpd: the benches' operating point did not converge at ff

**Symptom.** At ff (-40 C) the offset and delay decks stopped before the transient: "Transient
op failed, timestep too small", every internal node nan.

**Cause.** With clk low the latches' tail nodes are held only by sub-picoamp leakage at -40 C,
and the hold latch and both StrongARM latches are symmetric, so the operating point is
ill-conditioned; a node set on the hold latch, and `rshunt`, made it converge for some sizes only.

**Fix.** The bbpd decks run their transient with `uic` (no operating point): every node starts
at 0 V with the supplies on, and two warm-up clk events before the first measured one set the
hold latch. Nothing in the cell changed.
