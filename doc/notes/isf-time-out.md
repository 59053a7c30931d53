# The isf bench ran out of its time-out in CI

- **What failed:** the CI run of commit c2b7bd8 (2026-12-21) stopped isf at tt and ss_hot at
  its 40 min time-out, in the second round of pulse runs, so row phase_noise had no value and
  the run ended SIGNOFF FAIL. Alone (`signoff sim signoff/pushpush.toml isf`, the same day) isf
  takes 36 min at tt and 40 min at ss_hot with 3 ngspice workers.
- **Cause:** signoff started isf after the deck benches (osc's 31 runs, tune's five corners) had
  run for 31 min, beside the mode and band benches on the same 8 cores; its chain of runs
  (pulse-free run, two rounds of three pulse runs, the frozen points) then took longer than
  alone, and 40 min had been set from the run alone.
- **Fix:** isf is listed first among the benches, so that its chain starts with the others, and
  its time-out is 90 min (mode and band 60 min); the time-outs are bench settings, and the CI
  budget (120 min) holds. Listing isf first did not move it: in the CI run of 926dc3f signoff
  again started isf after osc and tune, 31 min in, so that run takes about 75 to 80 min. A
  shorter chain (one round of six pulse runs, fewer pulses a node) is the next pass over isf.
- **Later:** the shorter chain (one round of six pulse runs, 12 pulses a node, 1.74 ns apart)
  takes 12 min and 35 CPU-min alone at tt outside signoff on the first cut (19 min and 45
  CPU-min before); the time-out is 60 min: doc/notes/isf-chain.md.
