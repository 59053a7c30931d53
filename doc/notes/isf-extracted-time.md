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
- **Again, with wider bounds:** the CI run of 1eff2d8 (`bash .ci/run` in a clean clone beside
  the project, empty HOME, 2026-12-23, 23:24 to 01:26, 122 min, nothing else running) ended
  SIGNOFF PASS pp_core and SIGNOFF FAIL pushpush on phase_noise alone. At both corners isf had
  not finished after its 90 minutes. signoff started isf 31 min in. The pulse-free runs took
  48 min: 77 ns at 1 ps, from TAU_MAX 0.6 ns and T_FIRST to 38 ns (review K6). The two pulse
  rounds then put 12 runs on the 8 cores from 00:44. They had used about 27 CPU-min a run by
  01:24, and the time-out came at 01:25. runtimes read these CPU figures from the runs' own
  records:

  | bench | CPU-min | wall min |
  |---|---|---|
  | tune | 100.8 | 21.1 |
  | osc (31 runs, each stopped once settled at 16 to 18 ns) | 165.2 | 38.3 |
  | mode | 67.4 | 22.1 |
  | band | 86.1 | 30.3 |
  | isf (unfinished, its 9 running decks uncounted) | 268.7 | 90.6 |
  | all benches | 688.2 | 121.2 |

  The same 20 ns run costs about 1.3 to 1.7 times on this machine what it cost in the last
  session: osc took 320 CPU-s for 16 ns here, against 247 CPU-s for 20 ns alone there.
- **Fix made, not yet run in CI:** 7331105 sets TAU_MAX 0.55 ns and T_FIRST to 34 ns, which
  makes the pulse-free run 68.6 ns (65.6 ns in the CI run of 9bf0b1e, which fitted in 73.6
  min). On this machine the estimate is about 40 min for the pulse-free stage and about 42 min
  for the pulse round. That is still close to the 90 minutes. The lasting fix is a shorter
  chain, not more minutes: a pulse-free run sized after the first stage has read tau and the
  settling, or pulse runs that start from the settled state. That is open with review K6 and
  K7.
- **What fixed it (2026-12-24):** not a shorter chain but cheaper runs. The landing CI of
  7a9f064, with the bounds of 7331105, also stopped at CI's 120 minutes. The cost came from
  the start noise's breakpoints (note "The start noise's breakpoints set the extracted runs'
  step"), from gear's tolerance, and from the Sparse 1.3 solver (note "Time step of the
  extracted runs", Method and tolerance and The sparse solver). With those changed, the CI run
  of e8c70bf (2026-12-24) ran isf at both corners in 18.1 min and 87.1 CPU-min, with the wider
  bounds TAU_MAX 0.6 ns and T_FIRST to 40 ns. The whole run took 24.3 min.
