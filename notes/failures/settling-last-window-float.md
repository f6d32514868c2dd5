# The settling run at ff stopped on its own last window

Symptom: the loop bench at ff stopped after both of its runs had ended: "frequency window 2949.0
to 3077.0 ns outside the run".

Cause: the hop part's judged window ended exactly at the transient's stop time, and the kept
waveform's last point fell a rounding error short of it; at tt and ss it happened to fall on it.

Fix: the transient runs half a reference cycle past the last judged window.
