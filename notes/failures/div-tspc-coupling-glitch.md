# div: N = 8 divided by 11, N = 16 alternated 11 and 16

**Symptom.** First transistor run at tt, 4 GHz: N = 15 was exact, N = 8 gave 11 and N = 16 gave
periods of 11 and 16. Cell 0's state a0 showed an extra 50 ps pulse once per division cycle, which
clocked cell 1 one time too many.

**Cause.** A TSPC stage-1 node X is dynamic while the clock is high. In cell 0's state flop X sat
low and floating after a0 fell (its pull-down inputs a0 and p0 both low), and the modulus flop's
output mo0, rising right after the same clock edge, drove the gate of the nMOS whose drain is X:
the gate-drain coupling lifted X to 0.29 V. Stage 2's lvt input device then half-discharged the
precharged Y, and stage 3 pulsed a0 high.

**Fix.** In every series stack the steady input (a program bit) sits next to X and the switching
input below it, so its edge couples into an inner node; stage 2's X device is rvt in every flop,
so a kick of a few hundred mV on X no longer discharges Y. The behavioural check of the chain's
logic had passed: the fault was in the dynamic logic, not in the state machine.
