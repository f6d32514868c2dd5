# width-rule-ss-narrowest-code: at ss not even width code 0 fits ratio 16

**Symptom.** The width rule (doc/registers.md, Pulse width) on the seven measured runs gives code 0
past its limit at ss: ratio 16 at 125 C, and ratios 14 to 16 at -40 C. The logic then gives those
entries code 0 and sets ERR bit 12. In cocotb (case `width_choice_three_speeds`, the model's ring
scaled to 3.634 GHz at bank 0, fine 0) the speed count is 3721 and the codes for ratios 8 to 16
are 3 2 1 1 0 0 0 0 0, over at 16.

**Cause.** Two things together:

- the pulse chain's narrowest code is wide at ss: 52.9 ps at 125 C (45.6 ps before every FinFET
  carried its junction areas), 0.212 of the period at ratio 16, where the architecture asks for
  pulses from 20 ps;
- one limit per code serves every die, and ff sets it: its ring runs 10.4 % faster at -40 C
  (7.47 GHz) than at 125 C (6.77 GHz), where its pulse is widest (27.5 ps at code 0). The worst
  product is 27.5 ps x 7.47 GHz = 0.2054 ring periods; ss's own is 52.9 ps x 3.634 GHz = 0.1923.
  The logic reads only the count, so it cannot tell a slow ss die from a hot ff one.

At ss alone the pulse at code 0 would fit (0.212 against 0.22 at 125 C, and the pulse narrows in
the cold), so the flag marks a margin the rule cannot vouch for, not a pulse past the fold.

**Fix.** Not in the logic: a pulse generator whose code 0 is narrower at ss (the architecture's
20 ps), or whose width follows the ring's speed more closely over temperature, clears it; the limits
are then derived again from new runs (`model/width.py`, `width_limits`). A limit that depends on
the count (separate products for slow and fast dies) would also clear it, at the cost of a second
set of registers. Open.

Figures: development runs of `loop_run.measure_widths` and the whole deck at bank 0, fine 0
(injection off, 16 cycles after 4) at tt, ss and ff and at -40 and 125 C on each, commit 6de472b's
cells (build/dev/widthrule), recorded in tests/cases/width_rule_measured.json.

With the bias that holds in the cold and the one-fin bank switches the limits were taken again
(benches/width_limits.py on the new cells: 4745 to 14915, a swing of 14.8 % set by ff). At ss and
125 C ratios 15 and 16 still take code 0 past the limit; at ss and -40 C every ratio now fits.

At ss and 25 C the whole deck's speed count is 4373 against code 0's limit of 4745 at ratio 16, so
ratio 16 is over there too: the loop and lockrange benches print width_over = 1 and inject at code 0
(52.9 ps, 0.212 of the period; `signoff sim signoff/kokinj.toml lockrange --corner ss` on 46d0331).
