# settling-warm-start-fill: the settling run's pre-run ended before the first pulse

**Symptom.** After the logic lost its combinational divider (each entry's reciprocals filled one
step a clock), the loop bench stopped at ss: "the logic never raised inj_en"
(`signoff sim signoff/kokinj.toml loop --corner ss`). The settling pre-run (d_cosim, behavioural
ring) showed the codes and the skew loaded, N = 16, and no inj_en by its end, 16 cycles after EN.
The cocotb warm start passed, with INJECT 9 cycles after EN.

**Cause.** The bench, timed on the old logic. BIAS now waits until the entry in use is converted,
which waits for its reciprocals: about 21 cycles after the entry's last write, then 4 for the
conversion, and a fill starts only in a clock without a table write. The bench writes the table
sorted by ratio (8, then 16) and six settings, so the fill of entry 16 starts six cycles before EN
and inj_en rises at EN + 21, after the pre-run's end at EN + 16. The cocotb case writes
16 first and 8 after it, and its fill is done by EN.

**Fix.** loop_run.ENABLE_TO_TRACK, the edges from EN to TRACK in the benches' warm start, is 24 (inj_en
rose 21 edges after EN at tt, ss and ff in the settling pre-runs of e5e5ceb's sign-off, TRACK three
later); the pre-run lasts ENABLE_TO_TRACK + 2 cycles after EN, and the transistor loop's default run
(RUN_CYCLES) is 44 cycles, so its 16 judged cycles lie in TRACK. The product's warm start is
unchanged: it waits for the entry, as doc/registers.md says (Warm start). cocotb case
warm_start_without_bank_steps covers a warm start with the bank steps at 0, as the settling run's.
