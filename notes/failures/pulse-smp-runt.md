# pulse-smp-runt: smp taken from the NAND output was a runt

**Symptom.** In the first cut of pulsegen, smp never crossed vdd/2 after the pulse at w=0 (tt): the
measurement of smp's rising edge failed, and the waveform showed smp dipping to 0.37 V and back.

**Cause.** smp was the NAND output (pulse_b) through a matched inverter, a trim stage and two more
inverters. pulse_b is low only while the pulse is high, so smp was a copy of the pulse's complement: a
low-going runt as narrow as the pulse (20 ps), eaten by the buffers' own edges. A clock for a
StrongARM needs a long reset and a long evaluate phase, not a pulse.

**Fix.** smp is set by the pulse's trailing edge and cleared by ref's falling edge:
smp_ramp = NOR(pulse, ref_late_b). ref_late_b is low from the end of the w delay until ref falls, so
smp_ramp rises exactly when the pulse at the injection gate falls and stays high about 2 ns. The trim
capacitors sit on smp_ramp (a rising node, so nMOS switches pass it), and two inverters square it.
