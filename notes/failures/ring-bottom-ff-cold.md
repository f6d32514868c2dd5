# ring-bottom-ff-cold: with vring held in the cold, the bottom of the range moved to ff and -40 C

**Symptom.** After the two-threshold bias and one-fin bank switches (f6ea3fe), the whole deck with
every bank and fine unit on ran 2.291 GHz at ff and -40 C (the ff corner itself), against 2.0 GHz for
tuning_low, while it ran 1.869 GHz at ff and 125 C (range bench's deck).

**Cause.** The bias now holds vring at about 0.68 V at ff at both ends, and a ring at that supply is
faster cold: 14.6 % at bank 0 (9.42 against 8.22 GHz, ring_free) and 22.6 % with every unit on. The
bank loses more in the cold than the fixed load does: an on switch passes x only up to about vdd less
its threshold, which rises in the cold, so less of each unit's capacitor follows the node. The old
bias let vring fall in the cold and hid this, and the bottom was taken at 125 C in the sizing.

**Fix.** A larger least bank capacitor, sized at ff and -40 C, where the bottom binds. Every unit on at
ff and -40 C in the whole deck (range deck, one run a value, on a scratch copy of the ring):

| bank_c0, fF | 0.822 | 1.00 | 1.05 | 1.10 |
|---|---|---|---|---|
| GHz | 2.291 | 2.063 | 2.007 | 1.954 |

1.15 fF was taken for about 5 % below 2.0 GHz. The bank step near 2 GHz grows with it, so the fine
load's divider capacitor went to 0.002 fF (its step rises about 7 % for the band overlap at ff), which
also raises the fine LSB at ss near 4 GHz.
