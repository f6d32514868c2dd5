# pulse-copy-mismatch: the two edges' smp-to-pulse delays differed by 1.1 ps without mismatch

**Symptom.** With both copies drawn alike, the rising edge's smp-to-pulse delay came out 1.1 ps longer
than the falling edge's at tt and 1.7 ps at ss, at every trim code.

**Cause.** Copy r's window node sr_b also drives rclk's first inverter, which copy f's sf_b did not,
and the smp NAND's nMOS stack had sr_b on top and sf_b at the bottom. The slower fall of sr_b starts the
lead ramp's pMOS more slowly than it starts smp's, so the difference reaches the delay.

**Fix.** Copy f carries an identical inverter with its output unused (N102, N103, with rclk_b's load),
and the smp NAND's pull-down is two stacks in opposite order (N112, N113, N132, N133).

**Later.** The edges now share one smp-to-pulse chain (pulse-copy-sigma), so this offset between two
drawn copies no longer arises; the window f dummy inverter (N102, N103) and the two-stack smp NAND stay,
so both triggers still load their windows alike.
