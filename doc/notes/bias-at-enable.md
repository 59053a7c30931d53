# The tail's bias arrived late and low at ss_cold (review K2)

- **What failed:** osc at ss_cold, B=3, VT=0.54 V (review K2): VBT 35 % off its final value
  4.2 ns after EN, 9 % at 6 ns, 2 % only at 8 ns, against the architecture's 2 % at 4 ns; the
  .op gave MT 4.28 mA, 2.14 mA a core, 10.8 % under the 2.4 mA design value (the replica
  0.873 mA against 0.941 at tt). Probe runs of the osc deck on the first cut's pp_bias (spice/ of
  5c3f050, extracted core, mid band, 20 ns): vbt_4ns_pct 33.8 % at ss_cold, 18.2 % at tt,
  8.6 % at ff_hot.
- **Cause:** (1) a chain of slews after EN: IREF charged the reference gates from 0 V (IREF was
  shunted to VSS while disabled), then MNC's 600 uA slewed PG, the gate of 624 um of PMOS
  (2.7 pF), 0.45 V before any copy conducted, then MPR's 0.94 mA charged VB0 and, through the
  bypass's 500 ohm, VBT's 3.8 pF (tau 2.2 ns at ss_cold). (2) MNC's drain sat at PG, MREF's at
  its VGS: 0.25 V lower at ss_cold (-5.5 %), 0.2 V higher at ff (+3.8 %); MPR's drain at VB0
  against MPD's at VGS added -1.2 to +3.4 %, MT's drain against MTR's -2.7 to +3.7 %. A third
  trap met on the way: the kit's model gives a finger's current per um rising with its width
  (8.33 um fingers of L = 0.26 um carry 5 % less per um than MT's 10 um ones), so a replica
  fed straight from IREF (1/48 of MT) cannot be finger-matched.
- **Fix (spice/pp_bias.spice):** the reference is held: IREF flows through its stack (RC, the
  cascode MREFC, MREF) while disabled as well, no supply current, so the pin and the mirror gates
  sit at their working levels; MNC and the boosted replica's reference MNB are cascoded from the
  IREF pin (RC's 0.25 V), so their drains sit at MREF's at every corner (copy within -0.7 to
  +1.8 %); 15 to 42 fF from ENB and BSTB cancel the charge the copies' channels take from RG
  and the pin when they start or stop. PG carries only the tail's mirror (400 um, about 1 ns);
  VBC and VB_VAR take a second PMOS mirror from the replica. A boosted replica (1.74 mA at MT's
  current density, gate node VBT itself) charges VBT directly during BST (5.5 to 9 ns), its
  cascode on VBCQ, a quiet half-current copy of VBC (VBC itself sags 0.15 V while the cores
  start); then the bypass ties VBT to VB0 until FS ends. After BST every switch on VBT is
  guarded (its far node on VB0) and the PMOS switches' n-wells are on VB0, so nothing leaks
  from VDD into the 10 MOhm filter (the first cut's bypass PMOS: +2.2 mV at ss_hot). The
  replica runs at 40/26 of MPD (0.92 mA): the 2f on S raises the cores' mean current by 2 %
  at ss_cold and 7 % at tt and ff, so tune's tail_err_pct is centred between ss_cold and ff_hot.
- **Run that shows it:** `signoff sim signoff/pushpush.toml tune --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` (extracted core, spice/ of 397b89c, 2026-12-23),
  the three points (lo: B=7, VT=0.1 V; mid: B=3, VT=0.54 V; hi: B=0, VT=0.98 V):

  | corner | vbt_4ns_pct lo / mid / hi | tail_err_pct lo / mid / hi | bias_err_pct | vstress_max_v |
  |---|---|---|---|---|
  | tt | 0.41 / 0.54 / 0.70 | 1.02 / 3.65 / 0.52 | 0.15 | 1.49 |
  | ss_cold | 0.54 / 0.58 / 0.55 | 7.18 / 6.67 / 8.11 | 0.06 | 1.43 |
  | ss_hot | 1.05 / 1.07 / 0.86 | 4.75 / 5.30 / 6.59 | 0.06 | 1.41 |
  | ff_cold | 0.21 / 0.06 / 0.26 | 4.50 / 8.24 / 4.41 | 0.29 | 1.53 |
  | ff_hot | 0.48 / 0.52 / 0.39 | 5.83 / 9.76 / 5.82 | 0.49 | 1.51 |

  Before (README, CI run of 56d1987 and the schematic): vbt_4ns_pct 20 % (tt) to 35 % (ss),
  tail_err_pct 12.3 % at ss_cold (9.0 mid band), 3.0 at tt, 8.1 at ff_hot; vstress 1.55 V at
  ff_cold, 1.52 at ff_hot. The .op of the osc deck outside signoff (pushpush.sim's header; EN
  high, the cores at rest, VBT with its leakage offset): each core 2.200 mA at ss_cold (-8.3 %),
  2.240 ss_hot, 2.326 tt, 2.380 ff_cold, 2.495 ff_hot (+4.0 %), against 2.141 (-10.8 %) to 2.602
  (+8.4 %) before: the spread over the corners fell from 19 to 12 %; the level is set 3 % under
  2.4 mA at tt on purpose (above). With EN low the supply current equals the first cut's within
  1.1 uA at every corner (.op); the IREF pin sits at 0.62 to 0.78 V instead of 0.02 V. VBT's noise
  at 1 MHz (.noise at tt): 1.71 nV/rtHz, as before (1.72).
- **Left:** ff_hot's 9.76 % leaves 0.24 % to the row; the spread that remains (about 17 % from
  ss_cold, hi end, to ff_hot, mid band) is MPR's VSD against MPD's (-1.2 to +3.4 %), MT's drain
  against MTR's (Mc near triode at ss_cold, MCR at ff_hot) and the 2f's share. In steady state
  VBT sits 1.1 to 3.6 mV under VB0 (gate leakage of MT and MTRB, the NMOS junctions on VBT,
  through 10 MOhm), 1 to 4 % of tail current that a 20 ns run does not see.
