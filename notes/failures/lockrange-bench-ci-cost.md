# lockrange-bench-ci-cost: the lockrange bench took twice its CI allotment

**Symptom.** The lockrange bench took about 95 CPU-minutes in the CI run of 9fa3273, against 45 in the
architecture's CI budget. `signoff sim signoff/kokinj.toml lockrange --corner ss` on 681f975 took 75.1
CPU-minutes (user and system, 27.2 minutes beside other runs; build/dev/lr-before): twelve lock tests
of 5.2 minutes each (63.0), the placement 12.0. Signoff runs the bench at ss only, the corner of its
rows.

**Where the time went.** Each lock test simulated 61.3 ns of the whole deck: two cycles of pull-in,
three of settling after the step, nine judged, then 3.2 ns of free run. At chgtol=1e-17 the truncation
error set the step on every edge, 30,000 points a test where the 3 ps step alone gives 20,400.

| deck, before | runs | CPU s each |
|---|---|---|
| lock test | 12 | 311 to 322 |
| width speed, whole deck at (0, 0), loop_run's static deck | 1 | 85 |
| injection curve, free run and two passes | 3 | 20, 81, 83 |
| neutral probes | 2 | 76 |
| code table, three codes a run | 2 | 61 |
| detector nulls | 4 | 22 to 29 |
| sign deck's free runs (codes) | 4 | 14 to 17 |
| pulse widths, pulse fit | 2 | 12, 6 |

## The cuts, each with its run

**The deck.** The lock tests and the bench's free runs include blocks/kokinj.spice with the divider
as its clock input stage alone (`loop_run.divider_input_only`, written into each run folder), at the
default charge tolerance, so the step stays at its largest. Free runs of the code table's six codes,
injection off, at 3 ps (build/dev/exp-table):

| deck | bank 0, fine 0 / 1023, GHz | bank 1 | bank 2 | CPU s a run |
|---|---|---|---|---|
| whole divider, chgtol 1e-17 (before) | 4.27011 / 3.99258 | 4.18687 / 3.91811 | 4.10651 / 3.84579 | 61.0 |
| whole divider, default | 4.26985 / 3.99227 | 4.18665 / 3.91792 | 4.10625 / 3.84554 | 42.9 |
| input stage, chgtol 1e-17 | 4.26966 / 3.99224 | 4.18649 / 3.91784 | 4.10618 / 3.84549 | 47.7 |
| input stage, default | 4.26960 / 3.99205 | 4.18641 / 3.91771 | 4.10601 / 3.84534 | 35.3 |

At a code the ring runs 0.012 % slower. The ends of the final brackets, run in both decks on the same
codes with the new cycles (3 ps, build/dev/exp-ends against build/dev/lr-after1):

| codes | before's deck | this deck | phase span, before's / this deck |
|---|---|---|---|
| (1, 289) | 2.6296 % below, locked | 2.6177 %, locked | 0.084 / 0.073 rad |
| (1, 276) | 2.7026 % below, slipped | 2.6905 %, slipped | 3.53 / 3.30 rad |
| (1, 874) | 1.1226 % above, locked | 1.1348 %, locked | 0.199 / 0.239 rad |
| (1, 885) | 1.2033 % above, slipped | 1.2168 %, slipped | 3.09 / 3.19 rad |

The same outcomes, the offsets 0.012 to 0.013 % apart, as the free runs give. On the old brackets'
ends with the old cycles (build/dev/exp-lock) two tests flipped, (1, 288) and (1, 873): each lay within
0.013 % of its edge, and the same shift took it across. A test costs 191 s in the old deck and 110 s in
this one at the same cycles.

**The step.** With the step held, we ran the whole bench at 3, 4 and 5 ps (build/dev/lr-after1,
lr-4ps, lr-5ps). The ring runs 0.054 % faster at 2 ps than at 3 and 0.075 % slower at 4 (free runs,
build/dev/exp-step), so each run puts its tests on other codes, but every planned test came out the
same, locked or not, the locked tests' phase spans within 0.01 rad, and the brackets' ends agree
within 0.005 % (table below). The bench now steps at 5 ps, 50 steps an output cycle, the least that a frequency takes
here. No run at 3, 4 or 5 ps stopped.

**The cycles of a test.**
- Pull-in, two cycles to one. From the cold start at the neutral codes (build/dev/exp-lock,
  trace_above_5, every point kept) the ring's phase at the first three reference edges read 0, -1.70
  and -1.73 rad: locked from the first edge on.
- Settling, three cycles to one: the first judged edge is the first after the step. Over the five
  judged cycles the locked tests' phase spans are 0.04 to 0.245 rad, against the bound of 0.785.
- Judged, nine cycles to five. The bench sized them from the curve's slowest walk as if an offset
  0.1 % past the edge walked at that rate through the whole bound (9 at ss). It now takes the time
  that a sinusoidal injection of the curve's strength needs to walk the bound through its slowest
  stretch, 4.6 cycles at ss above, 3.4 below. In the 3 ps run the slipped tests lay 0.07 to 0.23 %
  past the largest lock on their side and crossed the bound within two to four cycles of the step
  (four at 0.08 % above, three at 0.07 % below). An offset closer than 0.1 % to the edge may now read
  locked where nine judged cycles caught it before: the old below bracket's slip at 2.624 % crept
  0.01 rad a cycle for six cycles and slipped in the eleventh cycle after the step.

**The free run, counted over a whole reference cycle.** Each reference edge kicks the ring by about
3.5 ps even with injection off: in a 17 ns free run at (1, 873) (build/dev/exp-kick) the period is
252.37 ps except for three periods after each edge, rising and falling, of 253.0 to 254.1 ps, so the
mean frequency is 0.17 % under the steady one. The old window, 1.0 to 3.2 ns after injection off,
held one kick and eight or nine periods, so a test's offset moved by up to 0.03 % with the ring's
phase at the window's ends: at (1, 873) it read 1.1150 % in the old deck and 1.1515 % in this one,
where the steady periods differ by 0.013 %. The bench now counts from the first crossing 1.5 ns after
the last judged edge to the first one reference cycle later, both kicks inside once and both ends
clear of them (1.7 ns more a test). A unit test holds it to a kicked ring's mean.

**The tests.** The first round runs three tests a side, 0.08 % apart, centred on the injection
curve's prediction, and no longer tests the row's limit; the second runs only what a side still
needs: the fewest tests evenly inside a bracket that is too wide, three past the last lock when
nothing slipped. At ss the first round bracketed the side below, and the side above took three more
tests: nine in all, where there were twelve.

**The width code** comes from the bench's own free run at bank 0, fine 0 (12 s), where it came from
loop_run's static deck (85 s): count 4364 against 4373, code 0 in both (the rule's lowest limit is
4745). At tt and ff the duty bench's counts on its own deck, 6463 and about 9400, lie 4.6 and 3 %
above their codes' limits, far more than the 0.2 % that the step moves a count.

## Result

`signoff sim signoff/kokinj.toml lockrange --corner ss`, one corner at a time, beside other runs:

| | before, 681f975 | 3 ps, 53169c8 | 4 ps | after, 5 ps, f60c479 |
|---|---|---|---|---|
| lock_range_below, % (bracket) | 2.5436 to 2.6238 (0.080) | 2.6177 to 2.6905 (0.073) | 2.6193 to 2.6870 (0.068) | 2.6202 to 2.6913 (0.071) |
| lock_range_above, % (bracket) | 1.1150 to 1.1914 (0.076) | 1.1348 to 1.2168 (0.082) | 1.1367 to 1.2190 (0.082) | 1.1372 to 1.2206 (0.083) |
| lock_range_predicted, % | 1.0639 | 1.0639 | 1.0639 | 1.0639 |
| lock tests, judged cycles | 12, 9 | 9, 5 | 9, 5 | 9, 5 |
| CPU-minutes: tests, placement, bench | 63.0, 12.0, 75.1 | 15.9, 10.3, 26.2 | 13.1, 9.9, 23.0 | 9.8, 10.0, 19.7 |
| minutes | 27.2 | 11.3 | 9.0 | 6.8 |

Each new figure lies inside the old bracket, and the brackets of the new runs overlap it and each
other. The figures moved by the tests' new places, the whole-cycle free run and the shorter
judgement, each within the 0.1 % that the rows' definition leaves. The bench's cost is 9 tests x
8.76 reference cycles x 7.4 s a cycle x one thread, 9.8 CPU-minutes, and the placement 10.0, at most
six runs side by side.

| top decks after (5 ps) | CPU s |
|---|---|
| injection curve, passes 0 and 1 | 85.4, 83.7 |
| neutral probes | 78.4, 77.1 |
| lock tests (9) | 63.9 to 66.5 |
| detector nulls (4) | 22.5 to 30.8 |
| code table (2) | 26.8, 26.1 |
| injection curve's free run | 22.6 |
| sign deck's free runs (4) | 13.0 to 17.8 |
| width speed, pulse widths, pulse fit | 11.9, 11.7, 5.9 |

**Left out, written down.** tt and ff were not run (the rows are at ss, and signoff runs the bench
there only). The whole bench was not run at the old deck with the new cycles; its four bracket ends
were.
