# Model: ring noise above the pulse rate left out of the jitter

Symptom: for a ring with white frequency noise, the frequency-domain jitter came out about 25 % below the
variance of the phase at the pulses in a time-domain run of the same ring at beta' = 1.

Cause: the ring's free-running phase PSD was multiplied by the injection loop's high-pass at each frequency
alone. The ring is corrected only at the pulses, so its noise at f + n f_pulse folds onto f.

Fix: the ring and bias spectra are summed over 64 images on each side before the loop's transfer. The
frequency-domain result now matches D T / (1 - (1 - beta')^2) within 2 %, and a time-domain run of the
model's ring with the same noise within 8 % (tests/model/test_model_jitter.py).
