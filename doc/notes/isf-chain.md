# The isf chain was too long for CI

- **What was too long:** isf, the phase-noise estimate, took 36 min at tt and 40 min at ss_hot
  alone with 3 ngspice workers (85.7 and 95.8 CPU-min, `signoff sim`, 2026-12-21). signoff starts
  it after the deck benches, 31 min in, so the CI run took 75 to 80 min of its 120
  (doc/notes/isf-time-out.md). Outside signoff on the same circuit (the "before" run below) it
  took 19.1 min and 44.7 CPU-min at tt.
- **Cause:** 428 ns of transient at tt in three waits. The pulse-free run (70.7 ns) was long
  enough for the latest first pulse (34 ns) and for 16 pulses 2.12 ns apart. The pulse runs
  waited for it, then ran as two rounds of three runs of 55.4 ns, each round as long as its
  slowest run. Each pulse run's length came from K = 16 and 20-crossing fits.
- **Fix** (pushpush/isf.py). Each lever was measured on the before run's waveforms first:
  - Amplitude time constant, printed as amp_tau_ns. On the pulse-free run's start-up (90% to
    99% of the envelope's largest value, over ln 10) it reads 0.199 ns on the first cut and
    0.93 ns on 6712a40. The envelope's recovery after 4 fC and 8 fC pulses gives 0.08 ns and
    about 0.3 to 0.4 ns, because the start-up also holds the bias settling. So tau is read on
    the sensitivity run's 1% tail step, less the pulse-free run (amplitude_tau: (t63 - t10) /
    0.895 of the envelope's change, against its mean 1.5 to 2.5 ns after the step). That gives
    0.16 ns on the first cut and 0.43 ns on 6712a40 (core I). The output's phase step still
    grows by about 10% from 0.3 ns to 1 ns after a pulse (first cut), so the after-fit starts
    at G_AFTER = 1 ns at least.
  - Fits of 12 crossings instead of 20, re-read on the same pulse runs. The ISF fit residual
    fell at every tank node (ip 0.117 to 0.089, in 0.090 to 0.066, qp 0.084 to 0.050 rad/pC).
    The drift bound fell from 0.84 to 0.63 mrad. The spacing is now the shortest (N + 1/K) core
    periods that hold the fits (fit_span): 1.739 ns at tt, 11 tau. The spacing is never below
    5 tau (architecture; pulse_plan). Where 5 tau sets the spacing, the after-fits start later
    by the room that leaves, as on 6712a40 (below).
  - K = 12 pulses a node, 6 of each size, for the 9 coefficients of the fit. By symmetry the
    four tank nodes have equal c1. Their standard deviation was 7.0% of the mean with K = 16
    and is 5.1% with K = 12.
  - First pulse: not earlier. On the pulse-free run, the drift read at 16 to 19 ns is 1.3 to
    1.4 mrad; from 20 ns it is 0.5 to 0.8 mrad, against steps of about 2 mrad rms. The settling
    rule stays and gives 20 ns at tt and 29 ns at ss_hot.
  - The sensitivity steps stay in their own 25 ns run. Moved into the pulse-free run, they
    would save their run's 16 ns start-up (about 5% of the CPU time). But they would add 9 ns
    to the run that the pulse round waits for (about 15% of the first stage's wall time). In
    the first stage the sensitivity run runs beside the pulse-free run, so it costs no wall
    time.
  - One round of six pulse runs, once the first stage has ended; the frozen points (K_FR = 16)
    wait for it. At most 6 ngspice runs are at work in that round and 3 otherwise.
  - The pulse-free run's length now follows from K, fit_span at 15 GHz and tau up to 0.5 ns
    (TAU_MAX): 65.6 ns. In the after run below, made before TAU_MAX was added, it was 59.0 ns.
    The pulse runs at tt are 40.9 ns, 329 ns of transient in all (336 ns with TAU_MAX).
  - DI_TAIL is 1% of post.CORE_CURRENT_A: 20 uA at 2 mA (it was 30 uA; 24 uA at 2.4 mA from
    0cee59a on).
  - The circuit changed during this work (0cee59a: one tail MT under the coupling pair, whose
    sources join at S instead of S1 and S2, and no Rs). So the frozen points' inner nodes are
    now read from the netlist (inner_nodes): the nodes of pp_couple and pp_osc that are not
    ports. share_rs became share_tail_other: every device of pp_couple but Mc and Rb, that is,
    Rs in the first cut and MT now.
- **Run that shows it:** `python3 -m pushpush.isf --corner tt` on 2026-12-22, in build/isf/, on
  copies of spice/ as of 5f0d691 to 8642e60 (the same files at both). "Before" is isf.py as of
  def1f5e; "after" is this change, the 20 uA DI_TAIL included. Other workers' ngspice runs
  shared the 8 cores: 4 to 6 of them during the before run, and 6 during most of the after
  run's pulse round (load 11.7). So the wall times are a guide, and the after figure is not the
  favourable one.

| tt | before | after | change |
|---|---|---|---|
| wall time | 1148 s (pulse-free stage 423 s, two pulse rounds 718 s) | 713 s (396 s, one round 307 s) | -38% |
| ngspice CPU time | 44.7 CPU-min | 34.7 CPU-min | -22% |
| pn_1mhz_dbc | -102.41 | -102.33 | +0.08 dB |
| pn_white_dbc, pn_lowf_dbc | -110.72, -103.10 | -110.59, -103.03 | +0.13, +0.08 dB |
| isf_linearity | 1.0053 | 1.0011 (standard error 0.034) | |
| isf_drift_rad | 0.00084 | 0.00046 | against steps 2.1 mrad rms |
| share_pair, _tank, _couple_rf, _res | -118.72, -120.56, -114.28, -116.81 | -117.86, -120.11, -114.41, -116.88 | +0.86, +0.45, -0.13, -0.07 dB |
| share_var_rf, _buf, _bias_rf | -124.57, -130.74, -165.81 | -124.44, -130.85, -162.28 | +0.14, -0.10, +3.5 dB |
| share_vbt, _rs, _mc_flicker, _pair_flicker | -118.88, -130.97, -124.76, -119.82 | -118.72, -130.80, -124.59, -120.80 | +0.16, +0.16, +0.16, -0.99 dB |
| share_vbvar, _gates | -107.43, -105.51 | -107.64, -105.23 | -0.20, +0.27 dB |
| pushing, K_vbvar, K_gate | -55.7 MHz/mA, -1.944, -0.456 GHz/V | -56.8 MHz/mA, -1.900, -0.471 GHz/V | |

The chain change moved the estimate by +0.08 dB. Single shares moved by up to 1 dB. The pair and
tank shares follow the tank nodes' c1, whose mean rose 5% (0.954 to 1.003 rad/pC). That is
within the 5 to 7% standard deviation of the four nodes' c1 in each run. share_bias_rf is 60 dB
below the total. The same chain at ss_hot (same day and circuit) gave -100.02 dBc/Hz in 726 s
and 38.6 CPU-min; the README gives -99.9 dBc/Hz there before the change.

Not yet run under signoff or in CI. Under `signoff sim` (2026-12-21) the old chain took about
twice the wall and CPU time it takes outside signoff on the same spice/, for a reason not found
here. isf's time-out in signoff/pushpush.toml is now 60 min (it was 90).

On the circuit of 6712a40 (copies of its spice/, 2026-12-22, tt, other runs loading the 8 cores
to 12 or 13): the first pulse at 27 ns; tau 0.45 ns, so the spacing is 2.30 ns (5.07 tau) and
the after-fits start at 1.55 ns. It took 1041 s (pulse-free stage 429 s, pulse round 600 s) and
49.1 CPU-min, with 419 ns of transient. The old chain would need 462 ns there, with a spacing
below 5 tau. pn_1mhz_dbc = -87.86 (share_vbt -88.65 with a pushing of -405 MHz/mA),
isf_linearity 0.989, isf_drift_rad 0.00066 against steps of 5.3 mrad rms.

## The chain in four modules, with the same figures

isf.py held a quarter of the project's Python in 1,030 lines. It is now split where it divides:
- pushpush/isf_run.py: constants, decks, running ngspice and reading raw files.
- pushpush/isf_pulse.py: the impulse sensitivity (fits, pulse plan, pulse runs).
- pushpush/isf_noise.py: the noise densities and their sum into the figures.
- pushpush/isf.py: the method's docstring, the chain stage by stage, and the command.

Each module imports only the ones below it. Function bodies were moved unchanged, apart from
these renames: _core and _out became core_v and out_v, _tstop and _tstop_pulses became
drift_tstop and pulse_tstop, and the other leading underscores were dropped. The one new function is
phase_noise_figures, which is the part of _estimate that sums the shares. An ast comparison of
every old function against its new body, with the renames mapped, found no other difference.
All 40 constants have the same values.

The same run before and after: `python3 -m pushpush.isf --corner tt`, 1 ps, TAU_MAX 0.6 ns and
T_FIRST up to 38 ns, on copies of the project (2026-12-23). The copy before had isf.py whole
(the 1 ps run of doc/notes/time-step.md); the copy after had the four modules. Both printed
the same 62 figures to the last digit (pn_1mhz_dbc = -99.7355) and the same note lines,
apart from their run times: 4911 s and 214.7 CPU-min before, 4270 s and 204.8 CPU-min after,
with other runs sharing the cores.
