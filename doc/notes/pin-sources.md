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
