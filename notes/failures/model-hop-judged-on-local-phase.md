# Model: hop settling judged against the phase the pull-in reached

Symptom: a table calibrated on one ring and run on a ring whose frequency changed unevenly over the bank
codes (1 % more at bank 127 than at bank 0) settled every hop in 4 cycles, the same as a perfect table.

Cause: the settled phase was taken from the last 20 cycles of the 60-cycle hop run. A landing 0.1 % off is
held by injection at a static phase offset, and tracking removes that offset only over thousands of cycles,
so the run's own end sat at the offset and the offset never counted.

Fix: the phase is judged against the detector's null for the new entry's trim at N f_ref, where tracking
leaves the loop. The same case now fails the 12-cycle limit (test_hop_on_a_drifted_ring_counts_the_static_offset).
