# ring-noise-frozen-op: the frozen ring's op did not converge with the taps' blocks on it

**Symptom.** The .noise deck holds the eight ring nodes and vring at their values from the transient.
With the detector, divider and output buffer on the taps, as in the transient, the op failed at tt
(dynamic and true gmin stepping, source stepping, then the transient op: time step too small), after
5 minutes of one core.

**Cause.** Not isolated to one block. The three hold dynamic and latching nodes (TSPC stages, the
detector's latches) that a frozen clock leaves without a well-defined DC point; the same deck without
them converges.

**Fix.** The .noise deck leaves those three blocks out and keeps the whole deck's dummy gates on every
node. None of the taps' devices drives p0, where the noise is read, and p0's gate load (C_node) is its
dummy gates, as in the product. The op then converges in under a second.
