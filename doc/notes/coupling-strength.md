# Quadrature pulled in too slowly at the band's low end

- **What failed:** tune at tt (2026-12-21, k = 0.6): B = 7, VT = 0.1 V ended with I and Q near in
  phase (X - Y at 40 mV, output 36 mV, gate: does not oscillate); B = 3 took 15 ns to leave an
  in-phase start (gate: not locked).
- **Cause:** the X - Y node is loaded by the pair sources (about 19 mS differential at the DC
  point), so the coupling pair's -(gm k)/2 = -7.2 mS left the antiphase mode close to its
  threshold; where the resonator sat on the inductive side of 2f (R = B >> 1 at B = 7), it lost.
- **Fix:** k = 0.9 and Mc twice as wide (168 um, gm 31 mS, Cc = 1.94 pF): -14 mS; coil_res
  150 pH and bank2 units of 11 um (resonances 21.3 to 16.8 GHz at B = 7); the band table chosen
  from the band sweep (`make band`, doc/band_sweep.csv) instead of R = B >> 1 (second review,
  case 2). With k = 0.9 alone (84 um) codes 5 to 7 at VT = 0.1 V still failed.
- **Run that shows it:** the band sweep and the band bench (signoff/pushpush.toml).
