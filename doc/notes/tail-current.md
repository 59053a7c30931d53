# The cores' current did not hold over the corners

- **What failed:** in the first cut each core's current was set by its own coupling device
  (Mc1, Mc2, each with its 40 ohm Rs) from a diode replica. At ss_cold the cores had about
  1 mA of their 3 mA: the fast-start's 4/8 um bypass was kilohms at mid-rail, so VBT ended it
  0.11 V low (review D1), and Mc's drain sat 0.28 V above its source, near triode, while the
  replica ran at VDS = VGS (D2). With the same tail scaled to 2 mA a core (probe transients of
  the osc deck, 2026-12-22), ff_hot at code 0, VT 0.98 V carried 3.14 mA a core (+57%) and tt
  mid band 1.95 mA: the 2f on Mc's gates (0.9 of Y's 2f) raises each Mc's mean current with
  the amplitude, and the amplitude with the current.
- **Cause:** the tail current was a device's current at a gate voltage, with its drain voltage
  and its gate's 2f drive both free.
- **Fix:** one tail MT (spice/pp_couple.spice) sinks both cores' current from the common
  source S of Mc1 and Mc2, which become its cascodes and stay the coupling pair. Its replica in
  pp_bias is the same stack at 1/5 (MCR over MTR, MTR's gate on the stack's top node), so MT's
  drain sits where the replica's does and the sum of the cores' currents is MT's whatever the
  2f does. The reference mirror went from L = 0.13 um to 0.5 um and the PMOS diode to 5 uA/um,
  so that MNC's drain sits near MREF's over the corners. Two first tries of the speed-up
  failed and are kept here: with the reference at L = 2 um, IREF's 100 uA took 6 ns to charge
  its gates and VB0 stayed at VSS until 4 ns; with a 5 pF filter capacitor VB0's 1 mA took
  3 ns to charge it. Now the VBT filter is 2.5 MOhm / 2 pF with MT's 0.8 pF of gate (1 pF left VBT 1.2 % off VB0
  at FS end at ff from the bypass's charge), the bypass
  60 um a side, and VBC and VB_VAR start from VDD (precharged while disabled, no current flows).
- **Then the noise:** isf at tt on 6712a40 (2026-12-22) gave -87.9 dBc/Hz, share_vbt -88.7: a
  current-limited core's frequency follows its current (pushing 405 MHz/mA against the first
  cut's 56), and the 2.5 MOhm / 2 pF filter left 4.6 nV at 1 MHz on MT's gate. The filter is now
  10 MOhm / 3 pF (1.7 nV); 5 pF did not settle in the fast-start at ss_cold (VBT 1.6 % off, the
  tail 18 % low), and the bypass went to 80 um a side.
- **Run that shows it:** tune's tail_err_pct and bias_err_pct (rows tail_current, bias_settle).
  `signoff sim signoff/pushpush.toml tune --corner tt` (2026-12-22): tail_err_pct 1.18 %,
  bias_err_pct 0.78 %, vbt_4ns_pct 1.35 %. The other corners' figures are in the README's
  results table, from the CI run.
