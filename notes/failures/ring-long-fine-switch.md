# ring-long-fine-switch: a long fine switch left the fine units half on at -40 C

**Symptom.** Tried to weaken the fine load at fast edges (ss, 4 GHz) against slow ones (ff, 2 GHz) with a
resistive switch (rvt, 160 nm long). At ff, bank 0 right after fine had gone 1023 -> 0, the ring read
3.7 % slow: the whole fine range, as if every unit were still on.

**Cause.** A long switch dumps its channel charge onto x when it opens: about -0.4 V on the least unit's
0.33 fF. Below -Vt the switch (gate at 0) conducts from x; at -40 C it recovers only down to about -Vt and
then on leakage, so the units stay partly on for microseconds.

**Fix.** Abandoned: 20 nm switches (little channel charge). The fine range at ff, 2 GHz is reached by
sizing the fine for it, and the least step at ss, 4 GHz is left where that puts it (about 6.4e-5 of
frequency, above the 5e-5 asked for; see the note on the fine LSB against the band overlap).
