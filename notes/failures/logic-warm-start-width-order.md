# A warm start searched trims that had been written

Symptom: a warm start with a full table went through TRIM before INJECT.

Cause: the warm start wrote WIDTH after the table, and a width write clears every stored trim
(R12).

Fix: WIDTH is the first write of a warm start; the register document's sequence says so.
