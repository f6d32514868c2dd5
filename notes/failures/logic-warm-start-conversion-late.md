# Warm start reached TRACK 28 cycles after the release

Symptom: in warm_start the sequencer stayed in BIAS 20 cycles instead of about 8.

Cause: the conversion of the drift into fine LSBs that was running when DRIFT0 was loaded ran
to its end (and was then discarded) before the conversion with the loaded drift began.

Fix: a conversion made stale by a drift reload or a gain write is restarted at the next edge.
BIAS now lasts 12 cycles and TRACK comes 19 edges after the release.
