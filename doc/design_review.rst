kokinj design review
====================

The plan was reviewed before any circuit existed, then read again against the specification
(P1 to P5), after the first transistor benches (R10 to R15), and once the dual-edge pulse
generator, the two-output detector and the skew loop were built (D1 to D7, each shown by a
short run of one block at one corner), after the benches ran at ss and ff (D8 to D11), and
when the loop bench became the two runs (D12, D13), when the detector took a tap per ratio
(D14, D15), and once more on the built corners (R16 to R30) with the review of that change
(R31 to R35). W1 to W4 were found while the datasheet was written from the CI run of 9fa3273.
The fourth review read the benches against the deck and measured the sign-off's cost (R36,
R37, R41 to R45, R50).
Each line below is a case that
held against the plan. The status says only what has been run in this project: "built" means
the part exists and the named test or run shows it, "open" means that test or run does not
exist yet, and the open part is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28 12

   * - case
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - A short locks in both output polarities and at (N + 1/2) f_ref; a polarity-blind
       detector then pushes the ring out of lock.
     - high
     - Second detector latch on the quadrature tap; lock only on an exact count over W >= 4N.
     - cocotb cases half_ratio_no_lock and beat_note_no_lock (built); loop bench from both
       polarities and a model case at N + 1/2 (open).
     - partly built
   * - R2
     - The detector's null is a fixed delay while the injection's neutral instant moves with
       width, ratio and corner; a 10 ps error parks the ring 0.25 % off centre.
     - high
     - Per-ratio smp trim placed on the injection's zero; timing error budget 2.6 ps.
     - Loop bench places the trim from its own alignment run and prints trim_residual_r16_ps
       (built); blocks bench residual per ratio and corner, spur with a 3-sigma offset (open).
     - partly built
   * - R3
     - An 8-bit fine word is non-monotonic or too coarse for the tracking dither.
     - medium
     - 10-bit binary-coded fine load, LSB <= 0.005 % at 4 GHz, range >= largest bank step
       + 0.5 %.
     - Ring tuning bench measures fine weights and carries at the banks nearest 4 and 2 GHz
       (built); dither jitter in the model (open).
     - partly built
   * - R4
     - Drift absorbed in fine codes at one ratio is wrong at another and is counted twice.
     - high
     - Drift held once as a fraction, converted per entry by the measured fine gain;
       saturating accumulator.
     - cocotb cases track_carry_and_hysteresis and track_accumulator_saturation (built); model
       case on a drifted ring (open).
     - partly built
   * - R5
     - div_clk sampled by the reference aliases; balanced signs occur in a beat note; a
       pull-in after a hop trips loss of lock.
     - high
     - Window counter on div_clk read through Gray code; lock on count and sign balance;
       windows blanked at a hop; oe low until lock.
     - cocotb cases hop_mid_window, pullin_tail_after_hop, beat_note_no_lock,
       half_ratio_no_lock (built); no clk_out edge while oe is low in the loop bench, except for
       one pulse that can pass as the ring starts, bias_en rising (open).
     - partly built
   * - R6
     - Codes leaving reference-clocked flops reach the bank after the pulse; one fitted curve
       overstates pull-in at ratio 8.
     - medium
     - Output register clocked by pulsegen's rclk just after the pulse; injection curve at
       ratios 8, 12 and 16.
     - rclk timing in the pulse timing bench (built); loop hop 16 to 8 against the model
       (open).
     - partly built
   * - R7
     - The locking-range condition for a continuous tone in every stage misjudges one pulsed
       stage.
     - medium
     - First size from the condition with four stages and the pulse train's component at
       f_out; the injection bench decides.
     - First estimate (6 fins) beside the chosen 96 in the inj cell; lockrange bench with the
       predicted half range (open).
     - partly built
   * - R8
     - A transistor cold start is hours a corner.
     - high
     - Warm start from the table the bench measures itself; cold start in cocotb.
     - Loop bench warm-starts through the register port and prints sim_ref_cycles and
       sim_points (built); cold start in cocotb case cold_start_to_lock (built).
     - built at tt
   * - R9
     - Jitter, spur and hop pull the injection slope in opposite directions.
     - medium
     - One window, beta' between 0.5 and 1.2.
     - Blocks bench beta' at the neutral point per ratio at tt (0.93, 0.88, 0.86 at ratios 8,
       12, 16; row inj_slope_neutral); ss and ff not run in the configuration.
     - partly built
   * - P1
     - smp from the pulse's trailing edge samples after the short has removed the error.
     - high
     - smp first, the pulse a matched delay later, one shared chain for both edges.
     - Pulse timing bench, smp before each pulse at every code (built); the loop bench's ten
       transistor cycles (whole deck), injection on, ring 0.3 % fast and slow, both edges,
       ratio 16 (rows detector_sign, detector_trim_reach, cycles_count); at ratio 8 the loop
       bench's neutral probe places the null of tap 1 (D7) and the settling run settles on it;
       the transistor sign runs at other ratios are not run.
     - built at ratio 16
   * - P2
     - A re-search after loss of lock stores a hot base code and the drift is applied twice.
     - high
     - With a valid table, keep the base codes and store the difference as drift.
     - cocotb case drift_loss_4pct_then_hop (built, passes; the hop lands 0.043 % off against
       the 0.05 % budget; larger drifts land further off, listed as drift_landing).
     - built in the logic
   * - P3
     - One count window of 64 cycles cannot find the fine code or its gain.
     - high
     - Band window of at least 4096 cycles; hop row judged on the searched table.
     - cocotb cold_start_each_ratio, landing within 0.023 % (built); model hop row on the
       table the RTL's search writes (cocotb case band_search_table), run by the blocks bench
       at tt, ss and ff (CI run of 9fa3273): with no drift every hop settles within 8 cycles;
       after the ring's large drifts hop_settle misses (listed).
     - built
   * - P4
     - Nothing sets the smp trim in the start-up sequence.
     - high
     - Trim search after the fine search, injection on and tracking held.
     - cocotb cold starts and warm_start_missing_trim (built); the loop bench places the trim
       by the logic's tap rule on its own neutral probes; the RTL's search on transistors is
       open (trim_search_transistors).
     - partly built
   * - P5
     - Carries into the bank use a step that is never measured.
     - medium
     - Band search measures both neighbouring bank steps in fine LSBs.
     - cocotb hop_bank_boundary (built); model hop row across bank boundaries, run by the
       blocks bench at tt, ss and ff (CI run of 9fa3273; hop_settle listed after large drifts).
     - built
   * - R10
     - A short advances the ring by at most about 0.5 rad at ss, ratio 16: single-edge range
       above is 0.51 % against 0.8 %.
     - high
     - A pulse at each reference edge with a skew loop on the falling one.
     - Dual-edge pulse generator, detector, logic and whole deck (built); lockrange bench
       (built, gives no figure at ss yet).
     - partly built
   * - R11
     - A re-search after a large drift cannot apply it through fine and one carry.
     - high
     - Drift as the fractional change of drive, split into any number of bank codes; word
       covers +-25 % (LSB 2^-33), the ring's 14.5 % over temperature at ss.
     - cocotb drift_loss_10pct (built, passes; the hop lands 0.075 % off) and
       drift_load_14pct_then_hop (built; a listed miss: the drift is stored unclipped, the hop
       lands 0.096 % off against the 0.05 % hop budget); hop_settle over the ring's own drift to
       -40 and 125 C at every corner (blocks bench): hops after a large drift land up to 0.5 %
       (tt) and 1.05 % (ss) slow by the conversion's second-order error and miss (listed, seven
       conversions tried in the model: notes model-hop-after-drift).
     - built in the logic, open in the hop row
   * - R12
     - A width write or temperature moves the detector's null off its stored trim.
     - medium
     - A width write clears the trims; null measured at three temperatures.
     - cocotb refused_width_write and warm_start_missing_trim (built); the null over
       temperature and a trim search on drift (open, see D2).
     - partly built
   * - R13
     - The two edges' pulses leave through gates switching in opposite directions.
     - medium
     - The skewed complement drives a copy of the rising-edge trigger; one shared chain after.
     - Pulse bench, rising-minus-falling centre over 16 seeds, row pulse_pair_match (built).
     - built
   * - R14
     - The falling pulse turns on before its skew is known.
     - high
     - Skew searched with the falling pulse off; dual writes refused in INJECT and TRACK.
     - cocotb cold starts at 49 % and 51 % duty, refused_dual_write_in_track (built).
     - built in the logic
   * - R15
     - The whole loop bench cannot fit 30 minutes a corner as one run; the model misses the
       pulses' own offset.
     - high
     - Independent transistor decks side by side, each sized from the measured step cost;
       pulse-to-pulse interval against the skew code measured.
     - Pulse bench, interval against the skew code (built); loop decks side by side (open).
     - partly built
   * - D1
     - Each edge has its own smp-to-pulse chain, so the two copies' delays differ by mismatch
       (pulse-centre sigma 1.79 ps at ss, 1.09 ps at tt over 8 seeds); the skew loop aligns
       the smp edges, not the pulses, and 3 sigma (5.4 ps) against 2 ps gives a spur near
       -25 dBc.
     - high
     - One shared window, trim ramp, width ramp and pulse stage for both edges; only the
       triggers before the merge differ, and the skew loop takes those out.
     - Pulse timing bench, rising-minus-falling centre over 16 seeds, row pulse_pair_match:
       3 sigma 0.32, 0.13 and 0.56 ps at tt, ss and ff.
     - built
   * - D2
     - The null moves 5.8 ps from 25 to 125 C at a fixed trim (tt process, trim 32), against
       2.6 ps for the whole timing error, and nothing searches the trim again in TRACK.
     - high
     - A drift change beyond a set amount starts a trim search with oe low (R12).
     - cocotb case for the drift-triggered trim search; null at -40, 25 and 125 C.
     - open
   * - D3
     - The skew range at ff is -55 / +51 ps around the middle code, against +-60 ps; at 51 %
       duty ff needs -45 ps, leaving 10 ps for the interval's mismatch.
     - medium
     - More range per code at ff with a ramp whose slope varies less over corners.
     - Pulse timing bench, skew range at ff.
     - open
   * - D4
     - The skew step at ss is 1.93 ps at 127 to 128 (leakage into floating off capacitors at
       125 C), and the bench read each code in the first cycle after its change.
     - medium
     - Off capacitors held low; each code held two cycles and judged on the second, with
       dither cases at the carries.
     - Pulse timing bench, skew step at ss: 1.22 ps against 1 ps (row skew_step, listed).
     - partly built
   * - D5
     - The pulse timing bench's deck has no operating point at ff (-40 C).
     - low
     - Short decks started from a supply ramp.
     - Pulse timing bench at ff (runs).
     - built
   * - D6
     - The whole deck grew to 756 FinFETs (pulse generator 116, detector 73), so each loop time
       step costs about a quarter more than the runs were sized for.
     - low
     - Sizing from the measured step cost; D1's shared chain removes about 35 devices.
     - Loop bench prints sim_points and its run time per corner.
     - open
   * - D7
     - At the injection's neutral point the tap one stage before the injected one (p3) crosses
       inside the pulse (17 ps after its start at tt, 54 ps at ss), later than any trim code can
       put smp; with the main latch moved to p1 the null needs 3T/8 less about 23 ps of lead,
       71 ps at ratio 16 but 164 ps at ratio 8, beyond the six-bit trim (about 40 to 96 ps at
       tt, a 32 ps span at ff): no hop into 8 to 12 settled.
     - high
     - A second bbpd on the even pairs (p0/n0, quadrature p2/n2) in place of the dummy
       detector gates, and a two-bit tap per ratio in the logic that picks one of the four
       crossings T/8 apart (each detector, inverted or not); an eight-bit trim whose span is
       more than T/8 at ratio 8 at every corner (82.6 ps at ff); the trim search steps the
       tap when it ends at a range's end.
     - Pulse bench (span 129.7, 208.7, 82.6 ps at tt, ss, ff; largest step 0.92 ps at ss);
       cocotb trim_search_tap_step, trim_search_stable_null, trim_search_no_null_halts;
       model hop row on the tt block data, 6 cycles (blocks bench); loop bench at tt: tap 2 at
       ratio 16, tap 1 at ratio 8, rows settled_r16 and settled_r8 at 0.
     - built
   * - D8
     - At one width code the pulse is 40 ps at ff and 92 ps at ss; at ss the wide pulse
       nearly resets the ring's phase, its centre comes late, and the loop bench's alignment
       lands past trim 0.
     - high
     - Width code per corner nearest the tt width (codes 3, 1, 6 at tt, ss, ff); the logic
       should choose it (for example from the band search's bank code).
     - Loop bench alignment at ss (trim 17, skew 48), sign bench at ss with codes 1 and 3
       (margin 3.3 against -0.9 ps); the benches choose the code, the logic does not.
     - partly built
   * - D9
     - The injector acts alike on both crossings of stage 0, so its phase shift counts only
       modulo pi; read modulo 2 pi, a near-reset curve at ss looked like a retard at every
       phase, and a Fourier fit rang between samples 1 rad apart.
     - medium
     - Curves folded modulo pi, straight lines between samples, a pass of pulses around the
       neutral point and a local fit for its slope.
     - Lockrange bench at ss (below 3.05 %, above 0.99 % in a development run); blocks bench
       slope at ratio 16 within 0.853 to 0.867 over five runs (row inj_slope_neutral).
     - built at tt
   * - D10
     - The divider-domain count is reset only through a div_clk edge while rst_n is low;
       with rst_n low from the start and the ring still, it stays unknown in simulation and
       the lock flag cannot rise.
     - medium
     - In silicon the asynchronous reset acts as a level; the simulation needs its edge. The
       decks that link the logic give rst_n a power-on fall at 0.5 ns (at 10 ps d_cosim
       missed it), and the settling run's divider stays low while the ring is off.
     - Settling run at tt: the count is known and the lock flag rises (cycle 154 after EN),
       with no start-up edge of the divider; tests/test_bench_tools.py checks the stimulus.
     - fixed
   * - D11
     - At ff the decks without the logic stop on a reference edge ("timestep too small") at
       ngspice's default trtol of 7.
     - low
     - Every deck at the loop deck's trtol of 1 (2.6 times the time points).
     - Loop bench calibration at ff (bank 42, fine 394).
     - built
   * - D12
     - The loop bench (whole deck with the logic from reset) took 97 minutes at ss and over
       two hours at tt, and the landing CI stopped at its two hours.
     - high
     - The specification's two runs: the settling run fitted to the block benches at the
       corner, and ten whole-deck transistor cycles started in lock without the logic, from an
       ideal reference source at ngspice's default trtol (64 s of one core a cycle at tt,
       from 139 s). The run with the logic stays as `make loop-transistor`.
     - Loop bench at tt: 28 minutes beside the blocks bench.
     - built
   * - D13
     - A lock flag that is held after a hop says nothing of the tracking loop: at ratio 8 the
       settling run stays locked while both latches read early at every edge and the fine
       code walks (the null 82 ps from the neutral point at the trim's end, D7).
     - high
     - Rows settled_r16 and settled_r8: the fine code's span over the last 96 cycles at most
       two codes (with no noise in the settling run the bang-bang dither is a limit cycle of a
       code, each side held for up to 50 cycles, so the latches' shares over 32 cycles can
       sit on one side). The mend is D7's.
     - Settling runs: span 0 at ratio 16 and at ratio 8 at tt with D7's tap and trim.
     - built
   * - D14
     - The tracking bandwidth the model prints depends on where the half reference period falls
       inside a skew code: a skew code (0.64 ps at tt) is about 5.5 times the detector's sigma
       (0.117 ps), so the falling decisions can sit one-sided; rising and falling votes then
       cancel (the drift holds on a tie) and a small drift step stays inside that dead band. On
       the tt table the RTL's search wrote (skew 192 at 49 % reference duty, the right code
       there), the bandwidth row reads 0.059 MHz against the fit's own estimate of 1.17 MHz;
       at 50 % duty and skew 128 the same loop gives 1.49 MHz.
     - medium
     - Not mended: a skew step below the detector's sigma, or a skew loop that dithers, would
       close the dead band; the row meets its limit (at most 1 MHz) either way.
     - Model step responses at 49 % and 50 % duty, skew 128 to 194 (runs of the model on the
       blocks bench's tt data, outside the configuration).
     - open
   * - D15
     - The even detector's main pair is p0/n0, the injected stage: its latches kick the ring
       there at smp, tens of ps before each pulse. With it the whole deck corrects a reference
       step faster than the model on the fitted injection curve (model_match 23.4 % at ss,
       8.3 % at tt); the lock range above at ss fell to 0.71 % in the same run, from a deck
       without the second detector, so the eight-bit trim's pulse generator is under that one.
     - high
     - Not mended: fit the injection with both detectors clocked, or keep the latches off the
       injected stage; compare the pulse at the old and new middle trim.
     - Loop bench and lockrange bench at ss (sign-off run of the change). On the junction-area
       cells with the bias that holds in the cold, model_match reads 2.1, 3.6 and 5.5 % at tt,
       ss and ff (signoff sim of the loop bench on 042182b and after), and the whole-deck
       lockrange bench 1.115 % above at ss; the kickback is not shown to be the cause, and the
       recurrence is not yet model/ (next issue).
     - met, cause open
   * - R16
     - The locking-range figures were points of a three-test grid (0.71 % printed for any edge
       from 0.71 to 1.43 %).
     - high
     - The limit and a bracket round the predicted edge in a first round, a refinement in a
       second; each side's bracket at most 0.1 % wide, both ends printed.
     - lockrange bench at ss (rows lock_range_below, lock_range_above with their brackets):
       2.544 % below (slips at 2.624 %), 1.115 % above (slips at 1.191 %), two rounds of six
       tests; unit test of the search on a known edge.
     - built
   * - R17
     - The spur row judged the f_ref spur in the sign test's 0.3 % detune; the 2 f_ref spur
       (-29.6 dBc at ss) was judged by nothing.
     - high
     - Worst of k f_ref, k = 1 to 4, at the operating point the settling run reaches, with the
       detector's timing error inserted into its null.
     - Loop bench at ss: the 2.6 ps budget inserted either way into the settling run's null,
       tracking settles, the settled offset carried onto the whole deck (49 % reference through
       50 ohm); worst of k f_ref and sign printed; the 0.3 % cycles print their spurs as the sign
       test's. -34.97 dBc at ss (2 f_ref, -2.6 ps; -33.05 at tt, -37.42 at ff) in the CI run of
       9fa3273.
     - built
   * - R18
     - model_match compared the deck with a recurrence inside the bench, not with model/.
     - high
     - model/'s own phase-step response on block data of the same corner against the whole
       deck; injection curve with the pulse generator and both detectors clocked.
     - Row model_match at every corner: model/'s figures.phase_step on block data the loop bench
       measures itself, the curve from benches/injection_curve.py (0.53, 0.32 and 0.45 % at tt,
       ss and ff in the CI run of 9fa3273).
     - built
   * - R19
     - The tracking bandwidth passes by a dead band, on the detector's part-to-part spread.
     - medium
     - Worst over the position of T/2 within a skew code; per-decision noise from .noise.
     - track_bandwidth at every corner (blocks bench), fit and estimate at every shift; the
       model stops where they part by two at the judged shift (0.254, 0.170 and 0.396 MHz at tt,
       ss and ff against estimates of 0.351, 0.299 and 0.470, CI run of 9fa3273); the skew code's
       dither is listed (tracking_skew_dither).
     - built
   * - R20
     - The jitter's reference-path sources are an empty list.
     - medium
     - Charge kicks and .noise on the buffer and both edges' ramps; an empty list fails.
     - Jitter row with its sources printed (blocks bench at tt: refbuf and both ramps, kicks and
       .noise); doc/phase_noise_by_source.py draws the plot from the run's model figures.
     - built
   * - R21
     - No device carried junction areas: several fF missing on a ring node of about 35 fF.
     - high
     - Junctions from nfin in the device symbols and on every hand-written device.
     - tests/test_netlists.py (every FinFET in cells, blocks and benches carries ASEJ, ADEJ,
       PSEJ, PDEJ); every bench in the sign-off run.
     - built
   * - R22
     - At 0.665 V the ring is slowest cold: the top of the range fails at ss and -40 C.
     - high
     - Reference branch of two thresholds (pMOS and rvt nMOS diodes), so vring holds in the cold; one-fin bank switches for the junctions' off load; no bias strength code.
     - Bench range, rows tuning_high_cold (ss, -40 C) and tuning_low_hot (ff, 125 C).
     - built
   * - R23
     - The lockrange, duty and injection-curve decks load the ring unlike the whole deck.
     - medium
     - Those decks built on the whole deck.
     - lockrange and duty benches on the whole deck (built; the duty bench holds both detectors'
       clocks low, so their kickback is left out, listed); the injection curve on the whole deck,
       pulse generator driving and both detectors clocked (benches/injection_curve.py, in the loop
       and blocks benches).
     - built
   * - R24
     - The benches pick the pulse width per corner; the product cannot.
     - high
     - BAND chooses each entry's width from the ring's own count at a fixed code.
     - cocotb width_choice_three_speeds, cold start then hops across every ratio with no trim search; benches print the code the rule picks (loop, lockrange, sign, duty). At ss and 125 C ratios 15 and 16 take code 0 past the limit (ERR bit 12).
     - built, open at ss
   * - R25
     - Clearing EN leaves a running search alive; its late error sets a sticky flag while
       locked.
     - medium
     - Searches take a cancel when the state leaves them or EN falls.
     - cocotb en_cleared_during_band_search (failed before the change, passes).
     - built
   * - R26
     - INIT is accepted while injecting: codes reset under a live clock with oe high.
     - high
     - INIT refused outside OFF and HALT, with the error bit.
     - cocotb init_refused_in_track.
     - built
   * - R27
     - N + 1/2 is rejected with no margin at W = 64, N = 16.
     - medium
     - W at least 6N (96), refused below.
     - cocotb half_ratio_no_lock_min_window (W = 96 at N = 16 counts 98 to 100; W = 95 and 64 refused).
     - built
   * - R28
     - Combinational dividers: about 10 ns at the slow library against 4 ns.
     - high
     - Reciprocals one step a clock when an entry is written; the slang reader.
     - flow_setup at the slow corner (open: no flow yet); the development map (make
       logic-map, yosys and OpenSTA, no placement) times the reciprocal design at 3171 ps
       against 4000 at the slow library (commit 4af302a).
     - partly built
   * - R29
     - The bank's wire compensation ignored wire_scale, so doubled wire loads break its
       binary weights.
     - medium
     - Compensation scaled with wire_scale.
     - tests/test_netlists.py: the bank and fine bits stay binary at wire_scale 1 and 2 and over the capacitor spread; band_overlap with doubled wire loads (not run yet).
     - built
   * - R30
     - The transistor loop with the logic had not run since the second detector.
     - medium
     - Rerun at tt and record it.
     - make loop-transistor CORNER=tt on the junction-area deck before the bias change (48 reference cycles, 122 minutes): locked at ratio 16, 0.0003 ppm over cycles 18 to 48; every decision early over them; the lock flag does not fit the run.
     - run, open
   * - R31
     - A width chosen per ratio is lost at a hop, or every hop costs a trim search; W = 64
       legal at N = 8 meets R27 after a hop to 16.
     - high
     - Width a field of each entry, applied with N, codes, trim and tap at one rclk edge;
       W >= 96 at every write.
     - cocotb cold_start_each_ratio (hops across every ratio, no trim search after the sweep), half_ratio_no_lock_min_window.
     - built
   * - R32
     - The detector null's drift over temperature cannot be removed by a trim search.
     - high
     - Keep the drift within budget, or re-centre with oe high, or by count with oe low.
     - Blocks bench: the null at -40, 25 and 125 C at every corner and the timing-error budget
       row (detector_timing_budget); the logic re-centres by count and trim search with oe low once
       the drift word moves 0.1 % (cocotb recentre_temperature_drift, recentre_null_drift,
       recentre_hop_waits); spur row with both signs. The re-centring has not run on transistors
       (listed).
     - built, open on transistors
   * - R33
     - A stored reciprocal of the fine gain leaves the carry's division.
     - medium
     - Reciprocals of the gain and both bank steps; a conversion is multiplies.
     - cocotb hop_every_pair (first hop after a drift load, worst landing 0.0164 %),
       hop_waits_for_reciprocals, band_search_divisions, warm_start_without_bank_steps; the twin
       converts at the RTL's latency (model tests).
     - built in the logic
   * - R34
     - A bias strength code changed mid-sweep splits the table.
     - high
     - No strength code: the bias holds in the cold (R22's fix), so nothing changes mid-sweep.
     - Row tuning_high_cold on the range bench.
     - not needed
   * - R35
     - Searches on the whole deck do not fit CI as ordered.
     - high
     - Tests side by side in at most two rounds; a CI budget table per bench; the duty bench and
       the model's block benches at ss and ff cut before they joined (short ISF runs, whole-deck
       duty copies judged over a quarter cycle).
     - README budget table against the sign-off's bench times: the CI run of 9fa3273 with
       every corner's model and the duty bench took 101 minutes (712 CPU minutes), over the
       plan of 100; ten runs at a time made the long chains later (notes:
       ci-ten-runs-at-a-time). Cheaper benches are still to come.
     - built, over the plan by one minute
   * - W1
     - At tt the whole deck at the +2.6 ps spur point pulls in on the ring's other polarity
       inside the judged cycles (-3564 ppm, 57 ps spread), so tt's printed spur is not the
       operating point's.
     - medium
     - A longer pull-in, or judge only cycles whose phase has settled and fail when none do.
     - The point's waveform in the CI run of 9fa3273: the ring's lag goes 64, 70, 82, 130, then
       holds at 138 ps, half an output period from the other points' 10 to 12 ps. ss, where the
       row is judged, holds within 12 ppm. Mended: the error points run at ss alone and each
       point is judged on the cycles whose lag holds within 1 ps; a point with none stops the
       bench (tests/test_loop_bench.py; notes: loop-bench-spur-settled-cycles).
     - built
   * - W2
     - The trim in use at ratio 16 differs between the blocks bench (4 at ss), the RTL's table
       (147) and the loop bench (36), so the timing budget's half trim step may not be the step
       at the logic's trim.
     - medium
     - Take the budget's trim step and null drift at the trim the RTL's table holds.
     - Bound: with half the largest step over every code (0.92 ps at ss) the sum at ss is
       2.50 ps, inside 2.6.
     - open (trim_in_use_differs)
   * - W3
     - At ff the settling run's tracking ends ratio 8 on fine 1016 of 1023.
     - low
     - Place ratio 8's codes as the RTL's table does (bank 121, fine 404 at ff).
     - CI run of 9fa3273, loop bench at ff (settling_fine_end_r8).
     - open (settling_r8_fine_edge_ff)
   * - W4
     - Records disagreed with the run: the null's drift at ss (2.93 against 1.06 ps per 1 %),
       the width rule's temperature at ss, the ring's fastest temperature at ss, ratio 8's
       widths, the logic map's figures, the plots' runs.
     - low
     - Each record now quotes the CI run of 9fa3273; the plots are redrawn from it.
     - doc/registers.md, doc/model.md, signoff/pending, README and the plots' footers.
     - built
   * - R36
     - The ring's bias header is in triode (54 mV across it at ss), so vring follows vdd and a
       droop faster than tracking leaves the locking range.
     - high
     - Say what the header is; print the supply pushing at every corner; state the supply
       step and slew in the datasheet; the regulated ring supply comes after the
       specification is built.
     - Pushing bench (CI run of b28f625): 0.1479, 0.1446, 0.1243 % a mV at 4 GHz at tt,
       ss, ff; stretch rows supply_pushing_4g0 and supply_pushing_2g0; the datasheet's Supply
       pushing (droop step 7.9 mV at ss); cells/bias.sch's comment.
     - built, open (supply_rejection)
   * - R37
     - The code lines and rclk are driven and loaded ideally, so a carry through real buffers
       is never simulated.
     - high
     - Feed each line through the kit buffer that would drive its load; run the fine and bank
       carries through them locked at ratio 16; a row on the phase disturbance.
     - benches/drivers.py (each line's load from the whole deck, the kit buffer's output
       resistance and edges; tests/test_drivers.py). The benches do not use it yet, and the
       carry row is not built; bank6 meets its edge on no kit buffer (notes: code-line-drivers).
     - open (code_line_drivers, carry_phase)
   * - R41
     - The sign-off used 712 CPU-minutes, leaving no room for the flow and the faults.
     - high
     - Cut each bench to the run its figure needs: the spur's error points at ss alone, the
       injection curves on the tuning's codes and at the charge tolerance their figures need,
       one whole-deck curve at 16 for the settling fit and model_match, the divider or the
       detectors as their input stages where a bench needs them only as loads, the pulse bench
       folded into the blocks bench, the nulls at 2 ps, cheaper lockrange, duty and pushing
       searches.
     - `.ci/run` on a clean clone of b28f625: 419 CPU minutes (ngspice 396.2 core-min, make
       test 9.4) and 58 minutes on 8 cores, against 712 and 101 for 9fa3273; each cut's run and
       figure moves in its failure note (README, CI budget).
     - built, over the budget by 19 CPU minutes (ci_budget)
   * - R42
     - The pulse measurement loads smp and rise with one detector; the deck has two.
     - medium
     - Both detectors on smp and rise.
     - Not changed yet.
     - open (pulse_two_detectors)
   * - R43
     - detector_sign.sp and loop_cycles.sp drive the reference from 0 ohm at 50 %.
     - medium
     - 50 ohm, 49 %, as the other decks.
     - Not changed yet.
     - open (reference_ideal_source)
   * - R44
     - The duty bench gave all four ring stages one mismatch draw.
     - medium
     - Each stage its own dcell copy and draw.
     - Duty rows at tt, ss and ff with each stage drawn apart (notes: duty-stage-draws):
       48.67 / 51.61, 48.37 / 51.47, 48.88 / 51.47 % (CI run of b28f625).
     - built
   * - R45
     - The injector loads p0 and n0 alone, so the crossings are not T/8 apart, and the
       comments said otherwise.
     - medium
     - Comments that say what the circuit is; the tap rule's budget carries the offset.
     - blocks/ring.spice and blocks/kokinj.spice comments (the injector's 2.35 fF on p0 and n0,
       a bank unit's 2^b fins). The tap rule's budget does not carry the offset yet.
     - comments built, open (tap_rule_injector_offset)
   * - R50
     - The CI budget did not close with the flow and the faults.
     - high
     - A per-bench allotment; cuts from the whole deck's cost a cycle.
     - README budget table from the clean-clone CI run of b28f625 against the architecture's
       allotments: loop 134.4 against 110, blocks with the pulse measurement 183.4 against 150
       and the pulse's share, lockrange 26.9 against 45, duty 36.2 against 45; the sign-off and
       tests 419 against 400, so the flow and the faults do not fit yet.
     - open (ci_budget)
   * - W5
     - clk_out can pass one pulse with oe low as the ring starts, before the gate's
       synchroniser has been clocked.
     - low
     - The datasheet's Ports section says so; no requirement binds clk_out before lock.
     - No deck in the project.
     - datasheet changed
