# isf on the extracted core does not fit CI's time

- **What failed:** the CI run of 56d1987 (`bash .ci/run` in a clean clone, 2026-12-22, started
  21:41) finished tune, osc (five corners and 30 samples), mode and most of band on the
  extracted core within about 50 minutes at the 2 ps step, but isf, which signoff starts after
  the deck benches (22:06 here), had its pulse-free run (65.6 ns at its own 1 ps step) only at
  31 ns after 24 minutes, beside the mode and band runs (14 ngspice runs on 8 cores). With its
  pulse round (six 41 ns runs a corner) and frozen points still to come. At 30 minutes isf's own
  limit for one ngspice run (Runner, 1800 s) stopped the pulse-free run at both corners; isf
  printed no figure and phase_noise failed. Every other failing row of that run was on the
  pending list; the run took 3,430 s (57 min) in all and ended SIGNOFF FAIL for this alone.
- **Cause:** isf keeps a 1 ps step and 336 ns of transient a corner; on the extraction each ns
  costs about 1.5 times the schematic's (doc/notes/time-step.md), and it starts last.
- **Fix, not yet made:** the same accuracy check for isf's chain at 2 ps (its pulses, the
  12-crossing fits and the frozen points), then the 2 ps step there too; failing that, a
  shorter pulse-free run (its length follows from TAU_MAX = 0.5 ns, doc/notes/isf-chain.md).
- **Run that shows it:** the CI run above (/work/ci, read to its end). phase_noise stood on
  signoff/pending.
- **Then:** in the project's CI run of 3dd59d8 (2026-12-23, 4,284 s) the pulse-free run ended
  inside the 30 minutes at both corners, phase_noise was met at tt and ss_hot, and the run
  failed on its pending row instead (signoff: nothing fails under it). Whether the row passed
  hung on the machine's load. The per-run limit is gone (pushpush/sim.py: run_deck has no time
  limit unless given one, and isf gives none); the bench's own 90 minutes in
  signoff/pushpush.toml still stop a run that does not end, and then isf fails. The 2 ps step
  (review K6) remains the fix of isf's time; it comes with the issue on phase noise and time.
