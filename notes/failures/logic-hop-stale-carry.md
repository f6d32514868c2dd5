# A hop landed on the last entry's bank carry

Symptom: in hop_bank_boundary a hop from 16 to 8 with 1.5 % of drift landed on bank 116, fine
0, 1.27 % fast; the codes were right one cycle later.

Cause: the carry register of the entry in use still held ratio 16's carry for the clock in
which the ratio changed, and the output register took the codes of that clock.

Fix: the registered carry is used only while it belongs to the entry in use; otherwise the
entry's fresh carry from its conversion.
