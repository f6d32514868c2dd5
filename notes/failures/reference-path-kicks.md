# reference-path-kicks: the pulse ramps' kicks past 100 ns carried the wrong charge

**Symptom.** To cut the reference path's kick run (ramp_kicks, 586 s of one core at tt, the blocks
bench's costliest deck) we kicked each ramp only up to 75 % of vdd and left every eighth cycle
unkicked instead of every fourth, with the same kick instants. The ramps' sensitivities moved although
no kick moved: the peak on ctr went from 25.5 to 20.9 ps/fC, the rising edge's white PSD from
2.82e-33 to 2.47e-33 s^2/Hz. In both runs the sensitivity against the kick's time jumped fourfold
from one kick to the next (ctr from 6.4 to 25.5 ps/fC at 87 ps after ref's crossing in the first run,
at 99 ps in the second): at the first kick past 100 ns of the run, cycle 25 or 26.

**Cause.** The bench, not the circuit. `_kick_sources` wrote each kick's four corners with six
significant digits: past 100 ns that is 0.1 ps, against corners 0.05 ps apart, so the kicks there were
drawn with another shape and charge. Every kick on leadr and wr and the later ones on ctr and skw lay
there. Besides, the trapezoid (0.2 ps flat, 0.05 ps edges) at Q / 0.2 ps carried 1.25 Q.

**Fix.** The corners are written with ten digits and the amplitude is Q / 0.25 ps; a test integrates
each kick's charge before and past 100 ns. The sensitivity is now smooth over the whole window on every
node, and its peak, 5.1 ps/fC on ctr, is what the ramp's charging current gives (0.43 V in 110 ps on
40 fF: 156 uA, a kick of 0.1 fC moves the crossing by Q / I = 0.64 ps, half of it the pulse centre).

Past its comparator's threshold (0.43 to 0.46 V at tt) a ramp's kick moves the pulse by under 0.2 % of
the largest shift, so each ramp is kicked only up to 75 % of vdd (0.525 V). The unkicked cycles'
spread is 0.5 to 2 fs, so every eighth cycle is enough for the baseline. With the kicks right the
sensitivity is smooth, and kicks every 8 ps give a white variance 4 to 6 % above that of 4 ps (the same
run's kicks taken every other one: 1.7 %). The buffer's kicks run at a 0.25 ps step, every 2 ps.

Runs at tt (build/dev/refpath-tt, ramps-fixed-tt, ramps-final-tt, refbuf-final-tt; the blocks bench
before, build/runs/base-tt on 681f975, and after, build/runs/after1-tt):

| run | kicks | cycles | CPU s | peak ctr, ps/fC | white rise / fall, s^2/Hz | flicker rise / fall, s^2 |
|---|---|---|---|---|---|---|
| before | 4 ps, to 95 %, baseline every 4th | 152 | 586 | 25.5 | 2.82e-33 / 2.91e-33 | 8.0e-28 / 8.4e-28 |
| to 75 %, baseline every 8th | same instants | 101 | 400 | 20.9 | 2.47e-33 / 2.52e-33 | 7.2e-28 / 7.6e-28 |
| corners at ten digits | same | 101 | 403 | 6.41 | 3.01e-34 / 2.94e-34 | 1.09e-28 / 1.07e-28 |
| and Q / 0.25 ps, every 8 ps | 8 ps | 55 | 212 | 5.13 | 2.04e-34 / 1.95e-34 | 7.3e-29 / 7.0e-29 |

| refbuf kicks | CPU s | jitter, fs | peak, ps/fC |
|---|---|---|---|
| 0.05 ps step, every 1 ps (44 kicks a node) | 274 | 26.3 | 1.520 |
| 0.25 ps step, every 2 ps (22 kicks a node) | 68 | 27.5 | 1.522 |

The blocks bench's figures at tt that move (the model on this run's block data):

| figure | before | after |
|---|---|---|
| jitter_rms_ps | 0.501 | 0.298 |
| jitter_path_rms_ps (refbuf and both ramps) | 0.418 | 0.113 |
| jitter_ref_rms_ps | 0.313 | 0.312 |
| jitter by source, pulse_ramp_rise / fall, ps | 0.293 / 0.297 | 0.079 / 0.077 |
| jitter by source, refbuf, ps | 0.026 | 0.027 |

The ramps' share was overstated about fourfold in rms. The reference path's share, 0.113 ps, now lies
under the architecture's 0.15 ps for the reference path and the skew delay (the skew delay's own noise
is not measured apart).
