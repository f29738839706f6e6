Second review of the pudrx plan
===============================

Cases raised by reading the plan and the specification, each checked against the
benches as built. The cases below held for the plan; each stands as a row or a rule
of the project's own configuration (``signoff/pudrx.toml``) and of the benches.

1. A bias settled in a wrong state passed the start-up and wake rows
--------------------------------------------------------------------

The start-up and wake benches judged the replica current only against its own value
later in the same run, so a reference parked at a fraction of its current (its start-up
letting go too early) would settle, look steady and pass; the extra check that every
sample starts ran at ss_cold only. Both benches now also print ``irep_err_pct``, the
final replica current against its nominal 180 uA at the code the trim search chose for
that corner and sample, and the project's rows ``bias_state_startup`` and
``bias_state_wake`` (every corner) and ``bias_state_startup_mismatch`` and
``bias_state_wake_mismatch`` (20 fixed-seed samples at ss_cold) bound it at 10%.

2. Only the trim bench set the trim code
----------------------------------------

The common stimulus gave no code, so the gain, noise and blocker rows would have been
judged at mid-scale, not at the code the part uses after trim: at a fast corner the TIA
would carry more current than the trimmed part, and at a slow one less. Every bench
that runs the receiver now starts with the trim search (``benches/trim_search.inc``):
at 27 C and 1.8 V it chooses the code whose replica current lies closest to nominal,
for that process corner and mismatch sample, then returns to the corner's own supply
and temperature and holds the code for the rest of the run.
