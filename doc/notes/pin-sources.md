# The benches fed the pins from ideal sources (review K10)

- **What failed:** benches/osc.sp and tune.sp (and the decks that make osc, mode, band and isf
  build from them) drove VT, B2..B0, R1..R0 and EN straight from voltage sources, where the
  specification asks for a real source impedance with real edges. VT matters most: both cores'
  varactor channels meet there and carry 2f, so VT's impedance is itself a coupling between
  the cores that the benches never saw.
- **Cause:** the benches were written while the specification in shared/ lacked the brief's
  paragraph on benches (source impedances, real edges); each deck kept its own copy of the
  source lines.
- **Fix:** benches/drivers.spice, the one place the pins' sources live: VT from a loop filter's
  last pole (2 kOhm in series, noiseless as the PLL's part, and 2 pF at the pin, 4 ohm at
  20 GHz), EN and the code pins from a 2/4 um inverter's 1.2 kOhm (tables/inverter_delay.csv)
  with 50 ps edges. osc.sp and tune.sp include it; mode, band and make osc read osc.sp; isf's
  stimulus includes it (EN held high for its .noise decks).
- **Run that shows it:** the same circuit (5c3f050's spice/ and extraction) with ideal sources
  and with drivers.spice, `signoff sim signoff/pushpush.toml tune mode --corner tt,ss_cold
  --samples 0` (2026-12-23), ideal -> drivers. tt, tune: low end (B=7, VT=0.1 V) 18.22 ->
  18.18 GHz, I-Q phase -116.6 -> -82.3 degrees (both runs count), 60.0 -> 67.4 mV,
  25.1 -> 29.0 dB; mid band 20.88 -> 20.87 GHz, 36.6 -> 39.1 dB, 366 -> 362 mV, start-up 8.75
  -> 9.33 ns; top (B=0, VT=0.98 V) 23.51 -> 23.52 GHz, 161 -> 158 mV, 32.5 -> 32.9 dB, start-up
  10.27 -> 9.42 ns; vbt_4ns_pct 18.4 -> 22.9 (EN's edge now passes 1.2 kOhm). tt, mode: all
  six starts in quadrature, worst 0.26 -> 0.33 degrees, pull-in 7.2 to 8.9 -> 7.8 to 8.5 ns.
  ss_cold: no tune point and no mode start counts either way (envelopes still moving 2.6 to
  11.5 % -> 3.2 to 12.5 % at 20 ns; every mode start ends within 0.3 degrees of quadrature);
  vbt_4ns_pct 33.9 -> 39.7. VT's impedance thus did not break the lock anywhere; it moved the
  low end's slow drift towards quadrature and changed the mid-band rejection by 2.4 dB.
- **What it then showed (the lock under mismatch):** with this issue's bias (K2) and banks (K4),
  `signoff sim signoff/pushpush.toml osc --corner tt` (30 mismatch runs, spice/ of 1a61ba7,
  2026-12-23) gave a worst quadrature error of 3.32 degrees (sample 22; 3.18 sample 16) against
  the row's 3 (2.59 in the CI run of 56d1987, ideal sources). Sample 22's deck rerun by hand with
  the pins changed: every pin ideal 2.83, VT alone ideal 2.91, the code pins alone ideal 3.20,
  as benched 3.32; sample 16: every pin ideal 2.71; and with the first cut's pp_bias 3.35 and
  3.29 (the bias is not the cause). VT's 2 pF at the pin is a common node of both cores'
  varactor channels, whose 2f currents cancel only in exact quadrature: under mismatch it pulls
  against the lock. Not fixed yet: the cores' VT paths must be taken apart inside pp_core (or
  the lock made stronger, K1), a change to the drawn core; row quadrature is pending with these
  figures.
