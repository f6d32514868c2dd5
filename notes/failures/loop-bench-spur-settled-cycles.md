# The spur points judged only over cycles whose phase has settled

Symptom: the whole deck's operating points start cold and are judged from the third reference
edge on. At tt in the CI run of 9fa3273 the +2.6 ps point pulled in on the ring's other polarity
inside its four judged cycles (the note on the tt spur point's polarity flip), and its spur
became tt's spur_dbc. The nominal point at tt was still pulling in over its first judged cycle:
the ring's lag behind the judged edges read 13.58, then 11.89, 11.86, 11.86 and 11.85 ps, so its
frequency error read 108 ppm and its phase spread 1.72 ps.

Cause: two cycles of pull-in hold at ss (the lag moves 0.4 ps from the second edge to the third,
then within 0.2 ps) and at ff (within 0.15 ps), but not at every point at tt; nothing in the
bench checked that the judged cycles had settled.

Fix: the spur, the frequency error and the phase spread of a point come from the judged cycles
from the first one after which the ring's lag behind every reference edge to the window's end
holds within 1 ps; the bench stops with the lags in its message where no judged cycle has
settled, and prints the count (point_*_settled_cycles). At ss and ff every judged cycle settles
and no figure moves. At tt the nominal point keeps three of its four (run of 4ee43b1 against
681f975):

| tt nominal point | four judged cycles | three settled |
|---|---|---|
| spur_nominal_dbc (at f_ref) | -41.00 | -41.30 |
| at 2 f_ref / 3 f_ref / 4 f_ref, dBc | -42.15 / -49.10 / -50.49 | -41.58 / -50.10 / -49.12 |
| frequency error, ppm | 108.4 | 3.8 |
| phase spread, ps | 1.72 | 0.03 |

The error points now run at ss alone, the spur row's corner, where they hold within 0.2 ps.
