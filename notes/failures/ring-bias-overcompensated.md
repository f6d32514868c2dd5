# ring-bias-overcompensated: a reference that narrowed the corner spread failed cold at slow process

**Symptom.** Header references whose current falls when cold (slvt + slvt + rvt, or three lvt diodes)
brought the ring's spread between the ss (125 C) and ff (-40 C) corners to 1.66 to 1.9. At tt and -40 C
the same ring ran 19 to 33 % slower than at 25 C; at ss and -40 C (not a sign-off corner, but inside
-40 to 125 C) it would not reach 4.25 GHz with every bank unit off.

**Cause.** The spread narrowed because the reference current falls steeply with temperature, which
the sign-off corners pair with process in the opposite direction. A slow die at -40 C gets both.

**Fix.** Reference of one pMOS and two nMOS diodes, all slvt: its current changes less with temperature.
The ring with every unit off runs 6.39, 6.39, 6.08 GHz at tt and -40, 25, 125 C; 4.04, 4.51, 4.40 GHz at ss;
9.16, 8.80, 8.29 GHz at ff. Spread between the sign-off corners 2.08 at bank 0. Every process-temperature pair
was run, not only the three corners. Still open: at ss and -40 C the top is 4.04 GHz, under the 4.25 GHz the
sign-off corner ss (125 C) meets; a header of 820 fins instead of 720 gives 4.28 GHz there but moves ff's
bottom to 1.90 GHz (the bank unit would have to grow about 5 %, the band overlap at ff shrink with it).
