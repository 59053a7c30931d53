# At the band's low end the cores lock 180 degrees apart

- **What failed:** with the current-limited cores (2.4 mA each, doc/notes/amplitude-window.md),
  code 7 at VT 0.1 V gives no output at tt, ss_cold, ss_hot and ff_cold: both cores oscillate (Vd 0.93 to 1.07 V)
  at one frequency, 166 to 180 degrees apart, so X and Y carry their 2f in phase and X - Y
  (the output) is 0.2 to 48 mV; at ff_hot it locks in quadrature at 18.59 GHz with 57 mV. The
  band sweep at tt (doc/band_sweep.csv) finds codes 3 to 7 at 0.1 V without a valid resonator
  code. Row band_low has no value at four corners; the first cut met it at tt (18.51 GHz) at
  Vd about 1.7 V.
- **Cause:** the antiphase 2f mode that holds the quadrature is sustained by the coupling
  pair's -gm k / 2 across X - Y, on X's 2f. At the low end Vd is smallest (the coil's Rp goes
  with f^2), X's 2f falls about as Vd^3, and the injection no longer outweighs whatever pulls
  the cores to 180 degrees; measured, not yet understood in full.
- **Attempts** (probe transients of the osc deck at tt, code 7, VT 0.1 V, 20 ns, 2026-12-22;
  each failed the same way unless said):
  1. A 2 pF MIM from S to VSS, so that the in-phase part of X and Y sees Mc's degenerated
     transconductance (+24 mS, y_cross 24 mS): no change.
  2. Mc 200 -> 300 um (gm/ID 12 -> 14): the cores took unequal shares of MT (1.4 and 3.3 mA),
     mid band failed too. Taken out.
  3. k = 0.9 -> 0.95 (Cc 2.2 -> 3 pF): unlocked, unequal amplitudes.
  4. A centre tap on coil_res to VSS through 25 ohm (damps the in-phase 2f only): mid and high
     band lost their lock too. Taken out.
  5. coil_res 150 -> 175 pH, and resonator codes 0, 1 and 3 instead of the table's 2: no change.
  6. A code-dependent tail (2.86 mA at code 7, Vd 1.23 V): still 180 degrees; code 0 at
     2.3 mA lost its lock.
  7. coil_res without its DC path (8 pF blocks each side): no change at the low end.
- **Fix:** none yet. Rows band_low and the low end's share of rejection, swing
  and startup stay pending with these figures until the coupling gets more 2f at X or a gm of
  its own (doc/notes/amplitude-window.md).
- **Run that shows it:** tune's tune_lo point at every corner (`signoff sim
  signoff/pushpush.toml tune --corner tt`, 2026-12-22: f_lo_ghz has no value, "does not
  oscillate" at the output).
