# The mode bench stopped when osc.sp took the band table

- **What failed:** in the CI run of commit 5f0d691 (2026-12-21) the mode bench exited with
  "unexpected include '.include spice/band_table.spice'" at tt and ss_cold, so row mode_lock had
  no figure. The bench builds its decks from benches/osc.sp and refused any include it did not
  know, which is how it was meant to fail when osc.sp changes.
- **Cause:** osc.sp had since gained the band table's include (the resonator code from the core
  code), after mode.py was written.
- **Fix:** mode.py keeps that include in place, with its path from the project's root, after the
  mid-band `.param code` line that it reads, and counts it among the lines it must find once.
  `signoff sim signoff/pushpush.toml mode --corner tt` (2026-12-21): every start in quadrature,
  quad_err_max_deg 0.10, pull-in at most 2.9 ns.
