# A re-centring began in the clock of a hop

Symptom: in drift_loss_4pct_then_hop, once re-centring came in, the hop to 8 after a loss of lock
at 16 left TRACK for BAND at the very edge where N changed, before its blanking.

Cause: the entry of ratio 8 kept the trim found at drift 0, and the drift word then held -4 %, so
the trigger was passed as soon as 8 was in use. The sequencer started a re-centring when the lock
windows were not blanked, but the windows blank one clock after the hop pulse: in the hop's own
clock they still ran.

Fix: a re-centring also waits while the hop pulse is high, so it begins after the hop's eight
blanking cycles. The hop then lands and holds lock as before, and entry 8's re-centring follows.
