The project's review table
==========================

Every finding of the design reviews (the design review of the plan, R1 to R12, and its second
review, S1 and S2; the review of the first cut, D1 to D7, and of the revised plan, E1 to E5; the
review of the drawn core, K1 to K10) with the test or run that shows it handled and its latest
result, which names its run. Rows whose result waits for the runs of the issue now under way say
so in the same words. Bench and row names are those of the signoff configuration (some rows
still planned); "the architecture" is the project's architecture page.

.. list-table::
   :header-rows: 1
   :widths: 30 38 32

   * - finding
     - what shows it handled
     - latest result
   * - R1. The plan's coupling sign was argued to lock the two cores in phase, which leaves no
       20 GHz at X - Y.
     - The mode bench, row mode_lock at tt and ss_cold: five seeded starts and one near in-phase
       start. osc's validity gate fails an unlocked run. Note "The baseline coupling locked the
       cores in phase".
     - ``signoff sim signoff/pushpush.toml mode --corner ss_cold,tt`` (2026-12-22, spice/ of
       86ebf80): at tt all six starts, the in-phase one too, end in quadrature (0.10 degrees
       worst, pull-in 7 to 9.5 ns); at ss_cold all six end within 0.2 degrees of quadrature
       but none counts, the output envelope still moving 9 % at 20 ns (row mode_lock
       pending). At the band's low end the cores lock 180 degrees apart (note "At the band's
       low end the cores lock 180 degrees apart").
   * - R2. Start-up was budgeted from the bias filter alone and measured only at mid band; at
       ss_cold charging the tail and coupling gates adds several ns.
     - tune's startup_ns (row startup), worst of both band ends and mid band, every corner.
       Note "The first fast-start left the bias unsettled".
     - ``signoff sim signoff/pushpush.toml tune`` at the five corners (2026-12-22, 86ebf80):
       start-
       up 8.9 ns at tt, 6.7 to 7.9 ns at ff; at ss_cold no point counts (envelope still
       moving 3 to 9 % at 20 ns): row startup pending. The bias settles by the fast-start's
       end (bias_settle) but is 35 % off 4 ns after EN at ss_cold.
   * - R3. At the fast corners the varactor's window shrinks and adjacent codes overlap by less
       than 2 %.
     - The model's overlap_min_pct (row code_overlap); the model is not built yet (signoff's
       pending list).
     - Not built yet: the model (pending list).
   * - R4. A tail-bias pole set for start-up lets bias noise at 1 MHz reach both tails; that
       alone could break the phase-noise limit.
     - isf prints each source's share and the pushing it measured (row phase_noise). Note "The
       low-frequency phase-noise share is over its budget".
     - ``signoff sim signoff/pushpush.toml isf --corner tt``, ``--corner ss_hot`` (2026-12-24,
       476f6e2), the pushing read once settled through MT: -91.67 dBc/Hz at tt (pending),
       -92.93 at ss_hot; VBC's unfiltered mirror leads (-92.9). Note "The estimate read the
       tail's pushing too early".
   * - R5. At the ff corners the tanks swing above VDD and stress thin oxide, and no row
       reported device voltages.
     - tune's vstress_max_v (row vstress) at every corner, as corrected by D5 and E1.
     - Same tune runs: vstress_max_v 1.46 V at tt, 1.40 V at ss_cold, 1.53 V at ff_cold and 1.51
       V
       at ff_hot (the on pair device at code 0 during start-up): pending at ff (note "The
       amplitude window: stress above, 2f at X below").
   * - R6. The planned runs, isf above all, did not fit CI's time.
     - Each bench's time, printed by CI after the signoff run; the README, Results (simulation
       times).
     - isf's chain shortened (note "The isf chain was too long for CI"); the CI run of 3eb7509
       (2026-12-22) took 34 min, its signoff run 30.6 min and 329 CPU-min: isf 136.4, osc
       65.3, band 52.9, mode 43.7, tune 30.4 CPU-min (README, results).
   * - R7. A run that never starts, is still growing or never locks could print passing
       figures.
     - The validity gate of osc and tune with its failing values; tests/test_measure.py: a flat
       run, a ramp and a beat.
     - tests/test_measure.py passed in the CI run of c2b7bd8 (2026-12-21), which went on to its
       signoff run; tests and measure unchanged since.
   * - R8. The resonator coil was sized without the X/Y capacitance, so the 2f filter fell below
       the band top.
     - tune's rejection and swing at B = 0, VT = 0.98 V at every corner (rows rejection, swing).
       Note "Tank and X/Y capacitance: the budget against the transistors".
     - Same tune runs: code 0 at VT 0.98 V gives 39.7 to 44.1 dB and 157 to 190 mV at tt and ff;
       at
       ss_cold and ss_hot it locks but does not settle in 20 ns (rows rejection, swing
       pending).
   * - R9. One zero crossing and a fixed step cannot resolve the phase step of a 1 % impulse.
     - isf's isf_linearity (two impulse sizes) and isf_drift_rad (a run without impulses);
       tests/test_isf.py (step reader on a known step) and tests/test_measure.py (phase-step
       reader).
     - isf at tt (2026-12-22, 86ebf80): isf_linearity 1.006, isf_drift_rad 0.47 mrad;
       tests/test_isf.py and tests/test_measure.py pass.
   * - R10. A model whose fixed capacitance misses leads, routing and the pair's large-signal
       capacitance is off by 2 to 4.5 %.
     - The model's err_max_pct (row model_error), fit from pp_core's admittance with the leads;
       not built yet (signoff's pending list).
     - Not built yet: the model (pending list).
   * - R11. A failed or truncated simulation can leave a well-formed raw file that reads as
       complete.
     - measure's raw reader checks stop time, plot, run tag, point count and NaN; one raw file a
       point; no KLU. tests/test_measure.py: truncated, early-ending, wrong-tag, wrong-plot and
       NaN raw files.
     - tests/test_measure.py passed in the CI run of c2b7bd8 (2026-12-21); tests and measure
       unchanged since.
   * - R12. One noise stream shared by all tank nodes gives the cores no differential or I-Q
       kick.
     - One seeded stream a tank node in tune and osc; the mode bench's own seeded streams (row
       mode_lock).
     - Six seeded starts of the mode bench at ss_cold (2026-12-22) each end in quadrature (see
       R1).
   * - S1. The phase-noise estimate left out noise on VB_VAR, which moves every varactor at
       about 2 GHz/V; its source resistance alone could reach the -92 dBc/Hz limit.
     - isf measures the frequency step for a VB_VAR step and for one varactor gate's bias, and
       weights the 1 MHz noise of VB_VAR and of the gate resistors with them (row phase_noise).
     - isf at tt (2026-12-22, 86ebf80): K_vbvar -2.57 GHz/V, K_gate -0.69 GHz/V a gate; with
       VB_VAR's filter at 4 MOhm share_vbvar -111.3 dBc/Hz; share_gates -101.9 the largest;
       total -99.4 dBc/Hz (row -92 met, stretch -100 missed by 0.6 dB).
   * - S2. Swing and rejection were never checked at codes where the resonator code (then
       B >> 1) fits the core code badly.
     - The band sweep (``make band``): every core code at both VT ends against every resonator
       code, which chose the band table; the band bench (rows band_table_*) with the table.
     - ``make band CORNER=tt`` (2026-12-21): a poor R fails (B = 0, VT 0.98 V, R = 3: 82 mV,
       46 degrees; B = 4, VT 0.1 V, R = 0: no lock); with the table all 16 points valid, at
       least 211.9 mV and 45.0 dB, at most 0.22 degrees.
   * - D1. At ss_cold the fast-start bypass hardly conducts: VBT stays about 0.1 V low and a
       core gets about a third of its current.
     - tune row bias_settle: VBT and VB_VAR error at the end of the fast-start,
       tune.bias_err_pct <= 1 %, every corner (the architecture, Bias and amplitude). Note "The
       first fast-start left the bias unsettled".
     - Same tune runs: bias_err_pct 0.04 % (ss_cold) to 0.56 % (ff_cold); the bypass is 80 um a
       side, VBT's filter 10 MOhm / 3 pF (note "The cores' current did not hold over the
       corners").
   * - D2. At ss_cold the tail device runs near triode and carries about 2 mA of the replica's
       3 mA.
     - tune row tail_current: tune.tail_err_pct <= 10 %, every corner (the architecture, Bias
       and amplitude; Budgets, tail current).
     - Same tune runs: tail_err_pct 2.8 % at tt, 9.9 % at ss_cold (the cores at 2.16 to 2.62 mA
       against 2.4 mA): the shared tail MT and its replica (same note).
   * - D3. coil_res joins X and Y at DC, so one core takes the shared current and quenches the
       other; blocked at DC, the cores beat unlocked.
     - The mode bench at ss_cold (row mode_lock), run once D1 and D2 hold, decides the DC path.
       Note "At ss_cold the cores do not lock in quadrature".
     - With the tail held, a run at ss_cold decided: coil_res keeps its DC path; with DC blocks
       the
       cores did not lock in 20 ns at ss_cold, without them both carry 2.24 mA and lock (note
       "At ss_cold the cores do not lock in quadrature", fourth attempt). The mode bench at
       ss_cold: see R1.
   * - D4. The cores are voltage-limited: their current buys stress above the kit's limits, not
       lower noise.
     - tune rows vstress and vds_off at every corner and tune point, inside the amplitude window
       (the architecture, Bias and amplitude; Budgets, amplitude).
     - Current-limited cores at 2.4 mA: Vd 1.0 to 1.48 V (first cut 1.68 to 1.93 V); vstress
       1.46 V
       at tt, 1.51 to 1.53 V at ff (pending; note "The amplitude window").
   * - D5. The stress figure counted junctions and missed the gate oxide; its stress pairs took
       the wrong resonator code.
     - tune row vstress: tune.vstress_max_v <= 1.5 V, gate against source and drain, bulk only
       without a channel; row vds_off: tune.vds_max_v <= 1.8 V; pairs take R from the band
       table (the architecture, Device stress).
     - Same tune runs: vstress_max_v and vds_max_v as R5; every bank switch's gate level read
       from
       the run (tests/test_post.py passes).
   * - D6. At ff_hot the X - Y loop with coil_res oscillates on its own while the cores run
       unlocked.
     - tune's low band end (row band_low) locked at every corner; the band bench (rows
       band_table_*) (the architecture, Budgets: band, X/Y node).
     - Same tune runs: at ff_hot's low end (code 7, VT 0.1 V) the output is 8.7 mV, the cores
       180
       degrees apart: no free-running X - Y loop, but no lock either (row band_low pending;
       note "At the band's low end the cores lock 180 degrees apart").
   * - D7. The sign-off run took about 80 min on schematics; extraction and the model would pass
       CI's limit.
     - CI prints each bench's time (the architecture, Budgets: simulation).
     - The CI run of 3eb7509 (2026-12-22): 34 min on 8 cores, 329 CPU-min, against the
       architecture's 100 min and 600 CPU-min; CI prints each bench's CPU and wall minutes.
   * - E1. The amplitude bound ignored the on device's gate to source at the peak and a gate
       against bulk, so it missed the stress row.
     - tune row vstress (gate against source and drain, bulk only without a channel) at every
       corner, with the window's upper edge (the architecture, Bias and amplitude; Device
       stress).
     - The stress row counts gate to source and drain, bulk only without a channel
       (tests/test_post.py); the window's upper edge is Vd <= 1.42 V at 1.32 V (note "The
       amplitude window").
   * - E2. At a bounded amplitude the 2f reaching the output may fall below the swing limit.
     - tune's swing at every corner and the band bench (rows band_table_*), with the window's
       lower edge (the architecture, Bias and amplitude; Budgets, amplitude).
     - Held in part: with the resonator at or above 2f (band table R = 0) X carries 185 mV of 2f
       at
       mid band and the output 360 mV at tt, 157 to 190 mV at code 0, VT 0.98 V; the low end
       gives none (note "The amplitude window"). Row swing pending.
   * - E3. A smaller tail also weakens the coupling pair, which already lost quadrature at low
       codes, and slows start-up at ss_cold.
     - tune rows tail_current and bias_settle; the mode bench at tt and ss_cold (row
       mode_lock); tune's startup at ss_cold (the architecture, Bias and amplitude). Note
       "Quadrature pulled in too slowly at the band's low end".
     - Held in part: y_cross 13 mS on 84 to 185 mV of 2f; quadrature pulls in within 7 to 9.5 ns
       at
       tt, not within 20 ns at ss_cold (R1); ``signoff sim signoff/pushpush.toml osc --corner
       tt`` (86ebf80): worst of 30 mismatch runs 1.73 degrees (row quadrature met), rejection
       at least 48.7 dB.
   * - E4. The model had no resonator code, though R alone moves the output 1.5 to 3 % a step
       and its transitions shrink the code overlap.
     - The model with the resonator code (not built yet); the overlap at R transitions from the
       band sweep (the architecture, Model; Budgets, code span / overlap).
     - Not built yet: the model (pending list).
   * - E5. The added runs exceed 600 CPU-min and 90 min wall even before extraction.
     - CI prints each bench's time; the band bench at tt only (the architecture, Budgets:
       simulation).
     - As D7: the band bench at tt only, isf's chain shortened; 329 CPU-min and 34 min in the CI
       run
       of 3eb7509.
   * - K1. At the band's low end the quadrature lock is weak: X's 2f is small and at the wrong
       phase, so the pull into quadrature takes about 12 ns from EN and low-band runs do not
       settle in quadrature by 20 ns.
     - Note "The quadrature lock over the band": the lock analysis at codes 0, 3 and 7 at both VT
       ends from 180-degree starts, and every candidate with its figures. The design it arrives
       at (pp_inject, a PMOS squarer of the other core's tank on each common node) is drawn on
       the branch quadrature-inject, not on main; tune at every corner and osc ran on it, mode on
       its previous bias step.
     - Open on main. Probe runs at tt (2026-12-23): three of six points held a 180-degree start
       on main's circuit, five of six with the squarer. On the branch's extraction (`signoff sim
       signoff/pushpush.toml tune --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, 2026-12-23) the
       low end counts in quadrature at every corner (17.38 to 18.25 GHz) and the worst of 30
       mismatch runs is 1.94 degrees, but tail_current (14.6 % at ss_cold) and bias_at_4ns
       (3.0 % at ff_hot), met on main, failed there, so it did not land.
   * - K2. At ss_cold the bias arrives late (VBT 35 % off 4.2 ns after EN) and the tail's DC is
       10.8 % under its design value (MNC's drain at PG, not at MREF's level).
     - tune's vbt_4ns_pct at every corner (own row bias_at_4ns, at most 2 %, the architecture's
       budget); tune's tail_err_pct (row tail_current) and each core's current from an .op at
       the five corners. Note "The tail's bias arrived late and low at ss_cold".
     - ``signoff sim signoff/pushpush.toml tune --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``
       (2026-12-23, 70afbb2, extracted core): vbt_4ns_pct 0.76 % at ss_cold, at most 1.35 %
       (ss_hot), against 33.9 % at ss_cold before; tail_err_pct 3.3 % (tt) to 9.2 % (ff_hot),
       row tail_current met; bias_err_pct at most 0.54 %. The .op (osc deck outside signoff):
       each core 2.200 mA at ss_cold (-8.3 %) to 2.495 mA at ff_hot (+4.0 %), against -10.8 to
       +8.4 % before. The mode bench at ss_cold now counts: six starts within 0.14 degrees of
       quadrature, pull-in 8.9 to 13.2 ns (row mode_lock met at tt and ss_cold, 1a61ba7).
   * - K3. At the slow corners the band top has no amplitude window: with R = 0 the resonance
       sits 8 to 12 % below 2f, so X's 2f and the swing stay short within the stress bound.
     - With K1: note "The quadrature lock over the band" (coil_res and the resonator code at the
       top against Vd and swing); tune's swing and vstress at every corner.
     - Open on main. On the branch quadrature-inject (coil_res 120 pH, R = 1 at B = 0): R = 0
       gave the top 267 mV but Vd 1.60 V at tt, R = 1 138 mV at Vd 1.475 V (probe runs,
       2026-12-23); in its tune run the top still had not settled at 20 ns at tt and ss.
   * - K4. The bank units put P (X) on a top plate and N (Y) on a bottom plate, so N and Y carry
       more capacitance; the fundamental reaches X - Y and mid-band rejection fell from 53.8 dB
       (schematic) to 36.7 dB on the extraction.
     - pp_bank_unit with P, N, X and Y on top plates and the switch nodes on bottom plates, both
       banks redrawn; the tank bench of signoff/pp_core.toml prints pn_asym_pct beside
       iq_asym_pct (row iq_asym); osc's mid-band rejection on the extraction. Note "Bank units
       on like plates".
     - ``signoff run signoff/pp_core.toml`` (2026-12-23, 7ca2307): pn_asym 1.88 -> 0.24 % at
       tt (0.38 ss_cold, 0.12 ff_hot), iq_asym 0.70 -> 0.10 %; ``signoff sim
       signoff/pushpush.toml osc --corner tt --samples 0`` on that extraction: mid-band
       rejection 36.7 -> 44.8 dB (53.8 on the schematic). The rest of the gap was OUTP's riser
       beside core I's N wire (IN-OUTP 0.324 fF, QN-OUTN alike): moved in 43b183f, the same
       command gives 58.2 dB (note "The output wire ran beside the core's N wire").
   * - K5. A small-signal admittance at the tank nodes sees X as an AC ground, so the planned
       model misses the resonator and the quadrature pull.
     - Taken up by the issue on the model: effective capacitance from large-signal runs of the
       judged netlist with the X/Y network in place; comparison with counted transistor runs
       only (rows code_overlap, model_error).
     - Open: the model is not built (pending list).
   * - K6. isf on the extraction has no margin at ss_hot (amplitude time constant 0.5198 ns
       against TAU_MAX 0.5 ns) and its pulse-free run did not fit its own time limit.
     - Taken up by the issue on phase noise and time: TAU_MAX and T_FIRST from an extracted
       ss_hot run with margin; a 2 ps step only after its accuracy check (row phase_noise).
     - Bounds with margin, step kept at 1 ps: ``make isf`` at ss_hot (2026-12-24, trapezoidal
       at reltol 1e-3, 1 ps) read tau 0.433 ns and settled at 35 ns; TAU_MAX is 0.6 ns and
       T_FIRST ends at 40 ns (pushpush/isf_run.py), a 77.6 ns pulse-free run, which the runs'
       new cost allows (note "The start noise's breakpoints set the extracted runs' step"). The
       accuracy check ran again under the new options (note "Time step of the extracted runs",
       isf under trapezoidal): at 2 ps the pulse fits are four to nine times worse and
       isf_linearity 0.79 to 0.84, at reltol 1e-3 or 1e-4; at 1 ps the two tolerances agree
       within 0.11 dB (-99.47 and -99.36 dBc/Hz at tt, linearity 0.999 and 0.991, drift 0.21
       and 0.06 mrad). So isf keeps 1 ps. At ss_hot the estimate is -96.21 dBc/Hz (linearity
       1.000, drift 0.45 mrad). Crossings are read on cubics (pushpush/measure.py), which took
       a 2 ps run's drift from 3.54 to 0.52 mrad. Handled: in the CI run of e8c70bf
       (2026-12-24) isf gave -99.46 dBc/Hz at tt and -96.21 at ss_hot (row phase_noise met),
       tau 0.433 ns and the first pulse at 35 ns at ss_hot, inside TAU_MAX 0.6 ns and T_FIRST's
       40 ns.
   * - K7. CI's CPU minutes summed each run's wall time; the extracted sign-off run takes about
       an hour against the specification's aim of 30 minutes.
     - Taken up by the issue on phase noise and time: CPU time from the runs' own resource use;
       runs that need only a settled lock stop once settled; budgets from single-run costs.
     - CPU time from the runs' own records: pushpush/cpu_time.py (deck benches, from /proc at
       the end of their .control) and pushpush.sim.run_deck (command benches, the child's
       rusage); runtimes sums them and prints each bench's budget and the totals against 240
       CPU-min and 60 min (note "CI's CPU minutes were wall minutes"). benches/osc.sp stops
       once settled (osc, mode and band run it). The runs' cost fell threefold: the start
       noise no longer puts a breakpoint every 2 ps (note "The start noise's breakpoints set
       the extracted runs' step"), the options are trapezoidal at reltol 1e-3 (note "Time
       step of the extracted runs", Method and tolerance) and the solver KLU (the same note,
       The sparse solver; isf's .noise decks keep Sparse 1.3). ``make osc`` at tt: 54 CPU-s
       against 236, every figure but the frequency nearer the 0.5 ps reference than before.
       The CI run of df09f40 (before KLU) took 36.3 min and 246.0 CPU-min. Budgets from
       single-run costs (65.7 CPU-s a 20 ns run at tt; isf 40.0 and 49.6 CPU-min at tt and
       ss_hot) sum to 170.6 CPU-min (README, Time). Handled: the CI run of e8c70bf
       (2026-12-24) took 24.3 min, its ngspice runs 164.0 CPU-min (tune 16.2, osc 29.4, mode
       12.8, band 18.4, isf 87.1), against 60 min and 240 CPU-min.
   * - K8. A new user's first command, make osc on a fresh clone, stops because the extraction
       is missing; one pytest case needs it too.
     - make osc, isf, mode and band build pp_core's extraction first when it is missing or
       older than the core's sources (Makefile); the deck's text no longer needs the file, the
       run checks it (pushpush/sim.py: require_extracted).
     - Handled: a fresh clone of 62b4cac with an empty HOME (2026-12-23): `python3 -m pytest -q
       tests` 86 passed with nothing built; `python3 -m pip install -r requirements.txt && make
       osc` drew, extracted and merged the core, then printed the figures at tt (21.06 GHz,
       58.1 dB, 0.13 degrees, 361.8 mV, 10.2 ns, 16.0 mW; 5.6 min wall). Again on a fresh
       clone of e8c70bf with an empty HOME (2026-12-24): pytest 96 passed with nothing built;
       the README's first command drew, extracted and merged the core and printed at tt
       21.00 GHz, 57.9 dB, 0.10 degree, 367.6 mV, 9.62 ns, 15.90 mW, 65 s for both commands
       and pytest; the clone's tracked files were unchanged after it.
   * - K9. Two pending lines read wrong: startup named tt, where the row is judged at ss_cold
       only; tail_current blamed a moving envelope where the .op was already 10.8 % low.
     - signoff/pending, read line by line against this issue's runs: each reason names the
       corners its row is judged at and the cause measured.
     - signoff/pending rewritten from this issue's runs (2026-12-23): startup names ss_cold, its
       only corner, and what remains there after K2; tail_current and mode_lock left the list
       (met); the planted faults stand under keys with no colon.
   * - K10. The benches fed VT, the code pins and EN from ideal sources; VT's impedance couples
       the cores through the varactors' 2f and was never seen.
     - benches/drivers.spice: VT from a loop filter's last pole (2 kOhm, 2 pF at the pin), EN
       and the codes from a 2/4 um inverter's 1.2 kOhm with 50 ps edges, in the deck benches
       and the decks that mode, band, isf and make osc build. Note "The benches fed the pins
       from ideal sources".
     - ``signoff sim signoff/pushpush.toml tune mode --corner tt,ss_cold --samples 0``
       (2026-12-23, the circuit of 5c3f050 with ideal sources and with drivers.spice): the lock
       held wherever it held before; at tt the low end's I-Q phase -116.6 -> -82.3 degrees,
       mid-band rejection 36.6 -> 39.1 dB, mode worst 0.26 -> 0.33 degrees; at ss_cold nothing
       counted either way (envelopes still moving at 20 ns). The lock's margin under mismatch
       fell: ``signoff sim signoff/pushpush.toml osc --corner tt`` (1a61ba7) worst of 30 runs
       3.32 degrees (row quadrature, now pending); reruns of that sample give 2.83 with every
       pin ideal, 2.91 with VT alone ideal, 3.20 with the codes alone ideal: VT's impedance is
       the larger part. The fix belongs to the core and is open. The CI run of ce7fa64
       (2026-12-23) gave the same: 3.31 degrees, sample 22.

The drawn core's own checks (the architecture, Layout; signoff/pp_core.toml), with the run that
shows each:

.. list-table::
   :header-rows: 1
   :widths: 30 38 32

   * - check
     - what shows it
     - latest result
   * - L1. The drawn core passes the kit's design rules.
     - drc of signoff/pp_core.toml (the kit's KLayout deck, one thread) on make layout's GDS.
     - ``signoff run signoff/pp_core.toml`` (2026-12-23, 43b183f, both banks and the OUTP riser
       redrawn): no violation; density and antenna rules not run. The first runs' failures and
       their fixes: note "The drawn core's first
       drc and lvs runs".
   * - L2. The drawn core is the schematic: both pairs, the coupling pair, every bank unit and
       switch, the varactors and the buffers, dummies shorted.
     - lvs of signoff/pp_core.toml (Magic and netgen against spice/pp_core.spice and its
       blocks; parallel fingers merged, shorted dummies dropped).
     - Same run: 141 devices and 20 ports match.
   * - L3. The core fits its area.
     - Row area of signoff/pp_core.toml, at most 40,000 um2.
     - Same run: 36,640 um2 (255.3 x 143.5 um).
   * - L4. The I and Q halves load their cores alike (mirror-image floorplan), and P and N
       alike within a core (K4).
     - The tank bench of signoff/pp_core.toml: each node's small-signal capacitance; row iq_asym
       at most 1 %; pn_asym_pct printed beside it.
     - ``signoff run signoff/pp_core.toml`` (2026-12-23, 43b183f): iq_asym 0.10 % at tt, 0.13 %
       at ss_cold, 0.07 % at ff_hot (X against Y); pn_asym 0.30, 0.44, 0.17 %; IP against QP
       and IN against QN agree exactly (before K4: iq_asym 0.70 %, pn_asym 1.88 % at tt).
   * - L5. The rows are judged on the drawn core.
     - pushpush.toml gives pp_core its layout and the project's netlist of its extraction
       (pushpush/merge.py: fingers merged, shorted dummies out, capacitors as Magic wrote them),
       which signoff checks against the schematic and Magic's capacitance at each run.
     - The CI run of this issue (README, Results).
   * - L6. The extracted runs fit CI, at a step chosen by its accuracy (E5).
     - An extracted 20 ns run timed first; 1 ps against 2 ps on frequency, rejection,
       quadrature and swing (note "Time step of the extracted runs"); CI prints each bench's
       time.
     - The merge brought a 20 ns run from about 25 min to 6.1 CPU-min at tt (note "The
       extracted core simulated five times slower than its schematic"); 2 ps moves the
       frequency 0.035 % and the swing 2.4 % and takes 205 s against 369 s; a whole run at
       1 ps would not have fitted CI, so the deck benches step at 2 ps.
