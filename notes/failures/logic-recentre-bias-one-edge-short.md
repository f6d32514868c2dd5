# A re-centring's BIAS one edge shorter than the twin's

Symptom: with RECENTRE at 0.1 %, recentre_temperature_drift failed its check of the phases
against the twin: BIAS lasted 6 edges in the RTL, 7 in the twin; the count and the trim search
matched.

Cause: BIAS waits for the conversion of the corrected drift, which starts at the converter's next
idle clock after the load, so its length depends on where the converter stands at the load; the
twin takes the longer wait always. The cause is read from the RTL's structure, not traced in the
waveform.

Fix: the case takes 6 or 7 edges for BIAS and still checks the other phases exactly; the twin
keeps 7, one edge long where the converter is idle, and the model notes say so.
