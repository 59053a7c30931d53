# The low-frequency phase-noise share is over its budget

- **What failed:** `signoff sim signoff/pushpush.toml isf --corner tt` (2026-12-21) gives
  pn_lowf_dbc = -103.1 dBc/Hz at 1 MHz against the architecture's budget of -106, and a total of
  -102.4 against the budgeted -103 at tt; at ss_hot (`--corner ss_hot`, the same day) -100.6 and
  -99.9 against -100, so the stretch row (-100) misses there by 0.1 dB. The row phase_noise (-92)
  holds at both; the budget does not.
- **Cause:** the varactor bias path, which the first estimate left out (second review, case 1).
  The four 5 kOhm gate resistors of pp_osc give share_gates -105.5 dBc/Hz (9.1 nV/rtHz each,
  K_gate -0.46 GHz/V a gate: 4.2 Hz/rtHz a gate, the four uncorrelated), and VB_VAR gives
  share_vbvar -107.4 dBc/Hz (K_vbvar -1.94 GHz/V on the output, the 1 MOhm / 4 pF filter only
  25 times down at 1 MHz). The tail's shares (VBT -118.9, pair flicker -119.8) are far below.
  At ss_hot the same two lead: share_gates -102.3, share_vbvar -106.5 dBc/Hz.
- **Fix (not made yet):** both are set by resistor thermal noise behind a large tuning gain.
  A 20 pF VB_VAR filter capacitor (corner 8 kHz) takes share_vbvar about 14 dB down. The gate
  resistors are a trade against the tank's Q: 1.25 kOhm takes share_gates 6 dB down but loads
  each tank node with about 3.5 kOhm (Rp 300 ohm), some 9% of Q, to be checked in the tune
  bench. Both wait for the next pass over pp_osc and pp_bias.

## The fix on the shared-tail circuit (2026-12-22)

- **Made:** VB_VAR's filter 1 -> 4 MOhm (same 4 pF, the stack at 1 mA so that the fast-start
  still settles it), and the tail's VBT filter 10 MOhm / 3 pF once the current-limited cores
  pushed hard (doc/notes/tail-current.md). The gate resistors stay at 5 kOhm: 1.25 kOhm would
  take 9 % of the tank's Q, which the bounded amplitude cannot spare.
- **Run:** `signoff sim signoff/pushpush.toml isf --corner tt` (spice/ of 86ebf80): total
  -99.4 dBc/Hz (row -92 met), share_vbvar -111.3 (was -107.4), share_vbt -106.1 (pushing
  -96 MHz/mA), share_gates -101.9 (K_gate -0.69 GHz/V a gate, larger than the first cut's
  -0.46 at the smaller amplitude) now the largest. The stretch row (-100) misses by 0.6 dB at tt;
  at ss_hot (`--corner ss_hot`) -96.7 dBc/Hz, share_gates -99.7. The gate resistors remain the next lever: their noise goes straight
  onto the varactors with the tuning gain, so a quieter bias needs a larger resistor behind a
  gate capacitance that the varactor's range allows, or a smaller K_gate.
