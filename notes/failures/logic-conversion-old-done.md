# A conversion took the quotient of the division it had aborted

Symptom: a hop to 8 with 1.5 % of drift landed on the entry's base codes, as if the drift were
zero; the entry was marked current.

Cause: a hop aborts the conversion under way and starts one for the new entry. In the clock
between the start and the divider's restart, the aborted division's done pulse arrived and
was taken as the new entry's result.

Fix: a done pulse in the clock of a start is ignored.
