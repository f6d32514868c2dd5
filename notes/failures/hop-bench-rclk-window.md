# hop-bench-rclk-window: the hop's codes moved three times around the write

**Symptom.** The first tt run of the transistor hop (16 to 8, codes held) stopped in its own check:
one rclk edge about the write but two rising moves of the codes. The codes had gone to ratio 8's
1 ns before the write's reference edge, back to 16's 158 ps after it, and to 8's again at 488 ps,
so the ring ran about 1.2 ns at 8's codes, then 0.3 ns at 16's, before the hop proper.

**Cause.** The bench's output register followed rclk's level inside a window opened 1 ns before the
reference edge, on the idea that rclk is low there. It is not: at tt rclk is low only from 152 ps to
482 ps after each rising reference edge and high for the rest of the cycle, so the window opened on
a high rclk and the codes followed its fall and its rise.

**Fix.** The register is an edge now: a latch (regarm) set while rclk is low after the window opens,
half a reference cycle before the write's edge, and a second latch (regq) set while regarm is set
and rclk is high, each held by its own RC. The codes move once, at the first rising rclk edge after
rclk has been low, whatever rclk's duty at the corner. The bench checks one rclk edge within half a
cycle of the write's reference edge and one move of the codes within 100 ps after it.
