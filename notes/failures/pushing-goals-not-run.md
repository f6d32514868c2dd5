# The pushing bench never ran in the sign-off

**Symptom.** The clean-clone CI run of e409229 exited 1, and the sign-off run of e409229 in this
session printed "not run, as no row uses them: pushing" and ERROR goals: "this run measured no
figure pushing.pushing_4g0_pct_per_mv" (and the 2 GHz one). Its CPU table had no pushing rows.

**Cause.** The supply pushing's two figures stood in signoff/kokinj.toml only as [[goal]]
entries. The sign-off starts a bench only for a [[spec]] row that takes one of its figures, so
nothing started the pushing bench and the goals found no figure.

**Fix.** Two stretch [[spec]] rows, supply_pushing_4g0 and supply_pushing_2g0 (printed at every
corner, no limit, gating nothing) in place of the goals. In the clean-clone CI run of b28f625 the
pushing bench ran at tt, ss and ff (2.6, 2.5, 3.4 ngspice core-min) and printed 0.1479, 0.1446
and 0.1243 % a mV at 4 GHz.
