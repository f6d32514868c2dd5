# bbpd: a steered decision did not reach early_r

**Symptom.** In the first two-output cell, the steering bench (bbpd_delay.sp, tt, sel changing 0.5 ns
after each event) lost two of six early_r decisions: er rose to about 0.4 V against its keeper, stalled,
and fell back when the write window closed 90 ps after clk. The same decision a cycle later went
through.

**Cause.** Each write passed four pMOS in series: the window device (clkd), the sel device and the two
decision devices of the XOR stack. Against a 40 nm keeper the stack only reached the keeper's trip
point, so the outcome depended on the charge left on the shared stack nodes by the previous write.

**Fix.** The window and sel merged into one gate per output, gr = NAND(sel, win) and gf =
NAND(selb, win), driving one 4-fin pMOS on top of the stacks (three in series); the keepers went to
80 nm and the window to about 0.13 ns at tt (Cd 7 fF). Every decision of the steering bench then lands,
both outputs, both crossing polarities. The price is delay: clk to early_r is 81 ps rising and 44 ps
falling at tt against 46 and 31 ps for the one-output cell, as the output still waits for the keeper
to pull the opposite node down.
