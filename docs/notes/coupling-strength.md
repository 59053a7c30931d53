# Quadrature pulled in too slowly at the band's low end

- **What failed:** tune at tt (2026-12-21, k = 0.6): B = 7, VT = 0.1 V ended with I and Q near in
  phase (X - Y at 40 mV, output 36 mV, gate: does not oscillate); B = 3 took 15 ns to leave an
  in-phase start (gate: not locked).
- **Cause:** the X - Y node is loaded by the pair sources (about 19 mS differential at the DC
  point), so the coupling pair's -(gm k)/2 = -7.2 mS left the antiphase mode close to its
  threshold; where the resonator sat on the inductive side of 2f (R = B >> 1 at B = 7), it lost.
- **Fix:** k = 0.9 (Cc = 0.98 pF), -10.8 mS; coil_res 217 pH; the band table chosen from the
  band sweep (`make band`, docs/band_sweep.csv) instead of R = B >> 1 (second review, case 2).
- **Run that shows it:** the band sweep and the band bench (signoff/pushpush.toml).
