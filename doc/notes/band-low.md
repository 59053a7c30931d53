# The band's low end does not lock

- **What failed:** the band sweep at tt (`make band`, doc/band_sweep.csv, 2026-12-21): codes 5, 6
  and 7 at VT = 0.1 V (2f below about 19 GHz) give no valid run with any resonator code: either
  the cores lock with X = Y (output below 3 mV) or the output decays through the run (not
  settled); codes 0 to 4 and 5 to 7 at VT = 0.98 V lock with 250 to 590 mV.
- **Cause:** at the band's low end the tank's Rp is lowest (Q rises with f), the core swing is
  0.53 V a side against 0.65 V at mid band, and the 2f that X carries falls faster than the swing;
  the coupling pair's -(gm k)/2 then no longer holds the antiphase mode against the pair sources'
  loading of X (about 19 mS differential).
- **Attempts:** 1. k = 0.6 -> 0.9 (doc/notes/coupling-strength.md): B = 7, VT = 0.1 V went from
  in phase to quadrature with a decaying output; 2. resonator code 0 to 3 at each low-end point
  (the band sweep): none holds; 3. Mc twice as wide (168 um): quadrature, output still decaying
  (353 mV at 18 ns with R = 2, 171 mV with R = 3, not settled).
- **Fix:** the lock holds down to a 2f of about 18.3 GHz at tt; the bank3 unit was made smaller
  (4.8 um MIMs, the LSB from 28 to 24 fF a side), so code 7 at VT = 0.1 V sits at 18.5 GHz, with
  Mc 168 um and coil_res 150 pH (doc/notes/coupling-strength.md). The band sweep of the final
  circuit (doc/band_sweep.csv) has a valid resonator code at every core code and both VT ends.
- **Run that shows it:** the band bench (rows band_table_*) and tune's band_low at every corner.
