# The spur points with the divider as a load read a different spur

Symptom: with the divider replaced by its clock input stage alone (loop_run.divider_input_only),
the whole deck at ss's operating points (codes of the CI-equivalent run of 681f975: bank 1, trim
36, skew 172, width code 0) read other spurs. The point decks took 16 % less CPU.

| point at ss | whole divider | input stage alone |
|---|---|---|
| -2.6 ps, spur at 2 f_ref (the row's worst), dBc | -34.97 | -35.28 |
| +2.6 ps, spur at f_ref / 2 f_ref / 4 f_ref, dBc | -37.90 / -40.95 / -43.30 | -37.66 / -40.73 / -42.88 |
| +2.6 ps, lag behind the reference edge, ps | 96.66 | 96.77 |
| +2.6 ps, deck CPU, s | 120.8 | 101.7 |

Cause: the divider's clock inverter drives the clock gates of its two full-rate flip-flops
(18 fins) and their switching; the stub drives 0.15 fF. The inverter's gate couples that node's
edges back onto p2, the ring's tap, so the ring's phase in each cycle and the output's sidebands
move by 0.2 to 0.4 dB. The divider's kick on the tap is part of the product's spur.

Fix: the spur points keep the whole divider. With the stub the row's worst figure would have
crossed the stretch limit (-35 dBc) on a change of the load alone.
