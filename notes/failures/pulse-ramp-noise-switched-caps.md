# pulse-ramp-noise-switched-caps: the ramps' timing noise read 2.7 ps per edge

**Symptom.** The first reference-path run at tt (pulse_timing.measure_reference_path, build/dev/try-ref-tt)
gave 2.7 ps rms of white timing noise per edge from the pulse generator's ramps, five times what kT/C on
a 40 fF ramp at its slope (about 1 mV/ps) allows. The white noise current into ctr read 2e-11 A/sqrt(Hz),
a conductance of tens of mS.

**Cause.** The ramp noise deck held every node of pulsegen at its voltage, the capacitor nodes behind the
ramps' switches (ccap behind N7, the code-selected scap, tcr and wcr nodes) included. A switch that is on
joins its capacitor to the ramp; with both ends held, its channel noise (4 kT g_ds of up to 128 fins in
triode) flowed into the ramp's holding source, where in the circuit it only moves charge between the
ramp and its own capacitor.

**Fix.** The capacitor nodes switched onto a ramp at the reference path's codes (ccap, scap7, tcr7, wcr0,
wcr1) are left free. The same kicks then give 0.59 ps rms per rising edge and 0.60 ps per falling edge
(ctr 0.29, leadr 0.43, wr 0.29 ps), flicker 0.09 ps over 10 kHz to 125 MHz.
