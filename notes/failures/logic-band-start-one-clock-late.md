# Band search put the wrong N on the divider for one cycle

Symptom: in the cocotb case loss_and_relock, the band search after a loss of lock at ratio 12
drove `ndiv` = 8 for one reference cycle before 12.

Cause: the sequencer registered `band_start`, so the state entered BAND one clock before the
band search latched its entry; for that clock the output register took the search's idle
codes (entry 0, N = 8).

Fix: `band_start` and `band_all` are decoded from the transition itself (BIAS at the end of
its wait without WARM, or TRACK with a loss), so the search latches its entry at the edge
where the state enters BAND, and its codes leave the output register one clock later, like
every other state's.
