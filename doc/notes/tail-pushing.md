# The estimate read the tail's pushing too early, and VBC's noise beside it

- **What failed:** row phase_noise. isf read the pushing from a 1 % current step sunk at X and
  at Y at 16 ns, over 17 to 19 ns. The output was still moving then, and a sink at X and Y leaves
  Mc1's and Mc2's current where it was. The tail's noise does change MT's current, and that
  current flows through Mc. isf printed -99.46 dBc/Hz at tt and -96.21 at ss_hot (CI run of
  e8c70bf). VBC's noise was counted only as far as it moves MT's current through MT's output
  conductance.
- **Cause:** the response to a change of the tail current settles with a time constant of
  about 6 ns at tt. The varactor gates (5 kOhm with 0.65 pF), VBC and S all move after the step.
  At 1 MHz all of it counts.
  - Probe at tt: 48 uA drawn at S from 16 ns, each window against the same run without the
    step (1 ps, start noise of seed 1, pp_core's merged extraction).
  - The output moved by -2.76 MHz over 16-18 ns, -4.63 over 20-22 ns, -5.98 over 34-36 ns,
    -6.10 over 40-42 ns and -6.15 over 56-58 ns.
  - Read 18 to 20 ns after the step, the change is 2.7 % short of its late value. Read 24 to
    26 ns after, it is 0.8 % short.
  - A sink drawn from EN on reads nothing settled. S's start-up differs, and after the
    fast-start MT's gate-drain capacitance leaves that difference on VBT's held charge: VBT sat
    0.4 mV low, and the output's change went to 0 MHz at tt. So each step comes after the
    fast-start.
- **Fix (the bench):**
  - Two runs beside the pulse-free run, each with one step at 20 ns, after the fast-start at
    every corner (pushpush/isf_run.py, STEP_START; isf_noise.settled_sensitivities).
  - The pushing: 2 % of both cores' current drawn at S, so that it flows through Mc1 and Mc2.
  - K_vbc: 20 uA into VBC.
  - Each is read 24 to 26 ns after its step and read again 30 to 32 ns after. The larger change
    is isf's sens_settle_pct, which the project's row sens_settled holds to 5 % (0.4 dB on a
    share).
  - The tail current's generators (Mc, MT, Rb, and VBT's filter resistor) are weighted by the
    new pushing.
  - pp_bias's other devices are read at the DC operating point on K_vbc v(VBC) + K_vbvar
    v(VB_VAR) (share_vbc, share_vbvar).
  - The X/Y step stays in the sensitivity run for the amplitude time constant only.
- **Run:** `signoff sim signoff/pushpush.toml isf --corner tt` and `--corner ss_hot`
  (2026-12-24, spice/ of 476f6e2, the bench of this change):

  | figure | tt | ss_hot |
  |---|---|---|
  | pn_1mhz_dbc | -91.67 (limit -92: missed by 0.33 dB) | -92.93 |
  | pushing_mhz_per_ma | -253 | -304 |
  | kvbc_ghz_per_v | -0.866 | -0.735 |
  | sens_settle_pct | 0.38 | 0.55 |
  | share_vbc | -92.9 | -95.6 |
  | share_gates | -101.1 | -99.5 |
  | share_vbt (VBT's filter resistor) | -104.4 | -104.5 |
  | share_tail_other (MT, Rb) | -104.2 | -102.9 |
  | share_vbvar | -113.4 | -112.1 |

  The reading at tt: 96 uA at S gave -12.14 MHz, and -12.19 MHz 6 ns later. 20 uA into VBC
  moved it by 13.6 mV and the output by -11.77 MHz.
- **VBC's noise:** 37 nV/rtHz at 1 MHz at tt (.noise of the enabled LO at VBC). It is not one
  device but the whole mirror chain that feeds MBC. Its largest devices: MREF 21, MN2 16,
  MPD2 13, MPBC 12, MTR 10 and MPD 10 nV.

## Attempts at the circuit (2026-12-24)

Each attempt filters VBC's noise, the largest share, in pp_bias (a schematic, so no layout
changes), and is judged on tune at ff_hot and ss_cold on the extraction. Runs:
`signoff sim signoff/pushpush.toml tune --corner ff_hot` for attempt 1 at 4 pF and
`--corner ss_cold` for attempt 2; the rest are probes, scripts outside the project that run
benches/tune.sp and `pushpush.post tune` with pp_bias swapped, on the project's own header
(pushpush/sim.py: the corner's models, the [spice] options, seed 1). The same probe on main's
pp_bias gives CI's figures (ff_hot: tail 9.3 %, bias_settle 0.51 %, the top 23.77 GHz;
ss_cold: the top 23.85 GHz, mid band 15.4 ns). No attempt holds every row where it now holds,
so none is on main.

1. **MPBC's gate behind 10 MOhm / 4 pF from PG2, with a 20 um bypass while FS is high.**
   VBC's noise falls to 13 nV. But PG2 also feeds VB_VAR's MPV, and the capacitor's charge at EN
   slowed PG2. At ff_hot VB_VAR ended the fast-start 2.4 % off VV0 (bias_settle, limit 1 %), and
   mid band and the top did not settle by 20 ns. With 2 pF: 0.79 %, and the top not settled.
2. **The same with 1 pF (15 nV at VBC).** At ff_hot tune's rows hold: bias_settle 0.23 %,
   tail 9.0 %, the top 23.81 GHz. At ss_cold the bypass barely conducts: PG2 sits at 0.43 V,
   where the NMOS has body effect and the PMOS too little gate voltage. PGC lagged PG2 by 110 mV
   at 5 ns, so the cores started late. Mid band and the top did not settle by 20 ns (3.9 and
   7.0 %), and tail_current read 13.5 % (limit 10).
3. **The same with an 80 um bypass a side.** ss_cold: mid band and the top still do not
   settle (6.3 and 7.8 %), PGC is 0.86 % off PG2 at FS end, and tail_current reads 11.6 %.
4. **VBC itself filtered:** MBC's node behind 8 MOhm to VBC, 1 pF on VBC, and a bypass while FS
   is high. VBC's noise falls to 2.9 nV. ff_hot holds (tail 8.9 %, bias 0.52 %, the top 23.76
   GHz). At ss_cold the top no longer settles (1.61 %), and band_high, met there at 23.85 GHz,
   is lost.
   - The cause: at ss_cold the cores are still growing at FS's end (17.4 ns), and Mc's gate
     mean keeps rising, +41 mV from 9 to 19 ns, with PG2 flat from 6 ns. A filter that closes
     at FS's end freezes that level.

phase_noise therefore stays pending at tt (signoff/pending), with -91.67 dBc/Hz, the bench's
best figure on main. ss_hot meets it. A fix needs VBC, or the level it follows, settled by the
fast-start's end at ss_cold, or a filter that closes later than FS.

## Left as is

The sensitivity run's VB_VAR and gate steps are still read 1 to 3 ns after each step. The X/Y
tail step before them has not settled by then. Probe at tt, the same run with the tail step and
without it:
- K_vbvar reads -2.06 against -1.88 GHz/V;
- the gate step's frequency change reads -3.38 against -2.90 MHz.

So the gate resistors' share, and VB_VAR's, read about 1.4 and 0.8 dB high. That is
pessimistic, and it is not part of this change.
