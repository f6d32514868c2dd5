# Settling run: the transient stalls at ff after the hop

## Symptom
In the sign-off run of 371fdff's parent (e409229) the loop bench at ff ran into its 30-minute
ngspice time-out in the nominal settling run (settling.sp, 3.083 us), and every loop row failed at
ff. At tt and ss the same run took under a minute.

## Cause
Since the settling run's step was held at 2.5 ps only across the pulse windows (up to 50 ps
between them), the ff run slows down after the hop to ratio 8, where tracking sits near the fine
code's end (fine 1012 to 1018, bank 120; the pending item settling_r8_fine_edge_ff): copies of its
deck cut at 2.6, 2.7 and 2.8 us took 50, 49 and 92 CPU-s, at 2.9 us it had not ended in 150 s,
and the whole run did not end in 400 s. With the largest step at 20 ps it still had not ended
after 9 minutes; at 10 ps it took 155 CPU-s and at 2.5 ps 224 CPU-s (both beside the full
sign-off run), with the same codes, skew and lock flag at 2.3, 2.6, 2.9 and 3.08 us (bank 120,
fine 1016, skew 230 at the end). We have not found which equation stalls the step control.

## Fix
The largest step between the windows is 10 ps. At tt the nominal settling run takes 74 CPU-s
against 48 at 50 ps (copies of the sign-off run's deck, beside other runs).
