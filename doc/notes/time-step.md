# Time step of the extracted runs: 2 ps

Design review E5 asks for the step to be chosen by an accuracy check. Runs: `make osc CORNER=tt
CODE=3 VT=0.54` and the same with `STEP=2` (the deck's step and largest step 2 ps, its tank noise
sampled every 2 ps with sigma scaled by 1/sqrt(2) so that its density stays 4kT/Rp), on
pp_core's merged extraction, 2026-12-22, each alone on one thread.

| figure | 1 ps | 2 ps | change |
|---|---|---|---|
| frequency | 20.890 GHz | 20.883 GHz | -0.035 % |
| 10 GHz rejection | 36.68 dB | 36.66 dB | -0.03 dB |
| quadrature error | 0.25 deg | 0.20 deg | -0.05 deg |
| swing | 374 mV | 365 mV | -2.4 % |
| start-up | 8.29 ns | 7.96 ns | -0.33 ns |
| run time | 369 s | 205 s | -44 % |

The two runs lock in opposite sequences (-90.25 and +89.80 degrees): the noise samples differ,
and the sequence is set by the start (README). At the low end (code 7, VT 0.1 V) the 1 ps run is
refused (envelope still moving 1.38 %) and the 2 ps run counts with 36 degrees of quadrature
error and 55 mV: that point does not lock in quadrature at either step (doc/notes/low-band-lock.md),
so it says nothing about the step.

Frequency, rejection and quadrature agree within what the rows resolve; the swing moves 2.4 %
(9 mV at 374 mV), against rows of 150 mV.

- **What failed at 1 ps:** a whole `signoff run signoff/pushpush.toml` on the extracted core at
  1 ps (2026-12-22, started 20:19) had, after 55 minutes, finished none of tune's five corners
  and 17 of osc's 30 mismatch samples, with mode, band and isf still to come; it was stopped
  there. Other runs shared the cores part of that time (the band's ends, two workers; two
  speed tests), but the extracted runs cost about 1.5 times the schematic's (one 20 ns run at
  tt under the same load: 336 s against 226 s of CPU; alone 369 s), so the whole run would not
  have fitted CI's 100 minutes.
- **Fix:** benches/osc.sp and benches/tune.sp step at 2 ps (tran 2p 20n 0 2p; the tank noise
  every 2 ps, sigma 3.75 uA); mode and band follow osc.sp, make osc takes STEP=1 for a 1 ps run.
  isf keeps its own 1 ps (its pulses and fits were not part of this check).
- Runs that need only a frequency were not shortened: every bench here judges swing,
  rejection or quadrature in the same run as its frequency, and those need the settled envelope.

## Method and tolerance: trapezoidal at reltol 1e-3

The check above ran with the old trrandom noise, whose breakpoints every 2 ps held the steps
at 0.2 to 0.8 ps whatever the largest step was (doc/notes/start-noise.md). With that noise
gone after 8 ns, the truncation error sets the step: gear at reltol 1e-4 steps about 1.04 ps
from 8 ns on, so its "2 ps" and "1 ps" runs cost the same. The check was run again with
benches/start_noise.spice, on method and tolerance as well as the step.

Runs: `make osc` at tt, code 3, VT 0.54 V, with STEP as given. Each ran on a copy of the
project with [spice] options set as in the table. All used seed 1 on pp_core's merged
extraction, 2026-12-24, four to six at once on the 8 cores. The 0.5 ps runs of both methods
are the reference.

| method, reltol | step | f (GHz) | rejection (dB) | quad. error (deg) | swing (mV) | start-up (ns) | power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| trap, 1e-4 | 0.5 ps | 21.0587 | 58.45 | 0.107 | 375.3 | 9.584 | 15.921 | 228 |
| gear, 1e-4 | 0.5 ps | 21.0482 | 58.31 | 0.106 | 373.3 | 9.593 | 15.918 | 227 |
| gear, 1e-4 | 1 ps | 21.0128 | 58.03 | 0.108 | 365.0 | 9.689 | 15.889 | 154 |
| gear, 1e-4, trrandom noise (before) | 2 ps | 21.0570 | 58.05 | 0.150 | 356.4 | 9.675 | 15.869 | 236 |
| gear, 1e-4 | 2 ps | 20.9960 | 57.52 | 0.115 | 360.2 | 9.702 | 15.871 | 153 |
| gear, 1e-3 | 2 ps | 20.8706 | 55.58 | 0.099 | 312.5 | 9.996 | 15.736 | 76 |
| gear, 1e-3 | 1 ps | 21.0062 | 57.96 | 0.107 | 364.0 | 9.689 | 15.887 | 133 |
| trap, 1e-4 | 2 ps | 21.0271 | 57.63 | 0.103 | 370.5 | 9.609 | 15.907 | 129 |
| trap, 1e-3 | 1 ps | 21.0461 | 58.32 | 0.103 | 373.8 | 9.592 | 15.920 | 130 |
| **trap, 1e-3** | **2 ps** | **21.0048** | **57.94** | **0.104** | **367.6** | **9.617** | **15.899** | **80** |

- Gear damps the oscillation: at reltol 1e-3 and 2 ps, its swing falls 17 % below the
  reference. Trapezoidal does not damp it.
- The run before the change (trrandom noise, whose breakpoints held the step at 0.2 to 0.8 ps
  at first order) had no fixed seed: its noise differs from the others', and it locked in the
  other sequence. It ran alone beside the isf checks, the trap run at 2 ps beside it taking
  90 CPU-s.
- Against the trapezoidal 0.5 ps run, trap at reltol 1e-3 and 2 ps reads:
  - the frequency 0.26 % low (gear at 1e-4 and 2 ps with the new noise: 0.30 %; before: 0.01 %);
  - the swing 2.0 % low (gear: 4.0 %; before: 5.0 %);
  - the rejection 0.5 dB low (gear: 0.9 dB; before: 0.4 dB);
  - the quadrature error within 0.003 degree (gear: 0.008; before: 0.043);
  - the start-up 0.03 ns late (gear: 0.12 ns; before: 0.09 ns);
  - the power 0.14 % low (gear: 0.31 %; before: 0.33 %).
- It costs 80 to 90 CPU-s against 153 for gear at 1e-4 and 236 before. Only the frequency was
  nearer the reference before: 0.26 % is 55 MHz at 21 GHz, against margins of 600 MHz and more
  on the band rows where the runs count.

The same pair at two more points, each to its stop or to 20 ns, 2026-12-24:

| point | trap, 1e-3, 2 ps | gear, 1e-4, 1 ps |
|---|---|---|
| ff_hot, code 0, VT 0.98 V | 23.7782 GHz, 38.10 dB, 0.380 deg, 170.0 mV, 6.53 ns; 73 s | 23.7951 GHz, 37.74 dB, 0.406 deg, 166.3 mV, 6.44 ns; 119 s |
| ss_cold, code 7, VT 0.1 V | 17.9410 GHz, not settled (1.30 %); 77 s | 17.9415 GHz, not settled (1.32 %); 143 s |

Neither method stopped with 'timestep too small' (kit notes) at these three points.
**Fix:** [spice] options in signoff/pushpush.toml are `method=trap reltol=1e-3`, and the
decks keep their 2 ps step.

### The sparse solver: KLU

The CI run of df09f40 (2026-12-24, trapezoidal at reltol 1e-3, Sparse 1.3 as ngspice's
solver) took 36.3 min and counted 246.0 CPU-min, over the architecture's 240. On a machine
of 2 cores that is over CI's 120 minutes. In a 10 ns piece of the osc deck at tt
(`rusage all`, the two runs side by side on the idle machine, 2026-12-24), Sparse 1.3 spent
18.1 s of 51.3 s factoring the matrix. KLU (`.option klu`) spent 2.8 s of 28.3 s, with the
same 19460 iterations and 6211 time points. `make osc` at tt then printed the same figures to
the digits shown (21.0048 GHz, 57.939 dB, 0.1036 degree, 367.58 mV, 9.617 ns, 15.899 mW) in
54 CPU-s against 80 to 90. **Fix:** [spice] options add `klu`. ngspice-45 refuses .noise
with KLU ("Noise simulation is not (yet) supported with 'option KLU'"), so isf's .noise decks
set `.option sparse` after the header (pushpush/isf_run.py, noise_deck). `make isf` with KLU
(2026-12-24, tt and ss_hot side by side): -99.46 and -96.21 dBc/Hz against -99.47 and -96.21
without it, residuals 0.014 to 0.041 rad/pC, isf_linearity 0.997 and 1.000, in 40.0 and 49.6
CPU-min against 54.0 and 75.0.

### isf under trapezoidal at reltol 1e-3: 1 ps kept

isf's own check was run again under the new options (review K6: its drift, its pulse fits and
the estimate at 1 and 2 ps). Each row is `make isf` at tt (or ss_hot) on a copy of the project,
2026-12-24, with TSTEP and reltol as given. Two to three chains shared the 8 cores, so the CPU
figures carry that load. Bounds as before (TAU_MAX 0.55 ns, T_FIRST to 34 ns).

The first 2 ps runs read crossings by straight lines between samples. At ss_hot that gave a
drift of 3.54 mrad against steps of 4.25 mrad rms, because a straight line misplaces a 20 GHz
crossing by up to about 20 fs on a 2 ps grid. measure's crossings now come from the cubic
through four samples (tests/test_measure.py: within 3 fs on a 2 ps grid). That took the same
run's drift to 0.52 mrad. Every row below reads crossings that way.

| tt | trap 1e-3, 1 ps | trap 1e-4, 1 ps | trap 1e-3, 2 ps | trap 1e-4, 2 ps |
|---|---|---|---|---|
| pn_1mhz_dbc | -99.47 | -99.36 | -99.64 | -100.55 |
| pn_white_dbc, pn_lowf_dbc | -109.47, -99.92 | -109.45, -99.81 | -108.73, -100.21 | -108.61, -101.28 |
| isf_drift_rad | 0.21 mrad | 0.06 mrad | 0.12 mrad | 0.75 mrad |
| ISF fit residual rms, rad/pC (ip in qp qn x y) | 0.048 0.043 0.034 0.029 0.021 0.040 | 0.048 0.048 0.027 0.023 0.023 0.038 | 0.216 0.205 0.187 0.188 0.185 0.201 | 0.147 0.116 0.144 0.188 0.158 0.187 |
| isf_linearity | 0.9986 | 0.9905 | 0.792 | 0.838 |
| share_gates, share_vbt, share_pair_flicker | -101.12, -107.64, -127.21 | -101.01, -107.52, -127.69 | -101.66, -107.16, -126.76 | -102.92, -107.93, -127.98 |
| ngspice CPU of the chain | 54.0 CPU-min | 60.8 CPU-min | 34.2 CPU-min | 58.2 CPU-min |

- At 2 ps the pulse fits are four to nine times worse than at 1 ps, and isf_linearity falls to
  0.79 to 0.84. That holds at either reltol, so the step sets it, not the tolerance.
- At ss_hot, 2 ps and reltol 1e-3 gave the same: residuals of 0.14 to 0.16 rad/pC, linearity
  0.907, -95.55 dBc/Hz.
- At 1 ps, the two tolerances agree within 0.11 dB on the estimate. Their residuals and
  linearity are as good as the gear runs of the check above at 1 ps (0.018 to 0.049 rad/pC,
  0.989).
- So the check fails at 2 ps again, and isf keeps TSTEP = 1 ps under the project's options.

## isf at 2 ps: the accuracy check fails, isf keeps 1 ps

Review K6 allows isf the 2 ps step only if its drift, its pulse fits and the estimate hold at
2 ps. The check ran `python3 -m pushpush.isf --corner tt` twice on copies of the project with the
bounds of 1eff2d8 (2026-12-23, TAU_MAX 0.6 ns and T_FIRST up to 38 ns; pp_core's merged
extraction). One run used the 1 ps step and start-up noise of 5.3 uA. The other used 2 ps
(TSTEP 2e-12, ISIG 3.75e-6, as the deck benches). A third run, at 2 ps and ss_hot, gave the
amplitude time constant. Three to four isf chains shared the 8 cores, so the CPU figures below
carry that load.

| tt | 1 ps | 2 ps | change |
|---|---|---|---|
| pn_1mhz_dbc | -99.74 | -99.50 | +0.23 dB |
| pn_white_dbc, pn_lowf_dbc | -109.35, -100.24 | -108.79, -100.05 | +0.56, +0.19 dB |
| isf_drift_rad (pulse-free run, same instants) | 0.49 mrad | 0.98 mrad | x 2.0, against steps of 2.6 mrad rms |
| ISF fit residual rms, rad/pC (ip in qp qn x y) | 0.022 0.022 0.023 0.049 0.030 0.018 | 0.052 0.036 0.107 0.045 0.039 0.036 | up to x 4.8 (qp) |
| isf_linearity (standard error) | 0.989 (0.017) | 0.938 (0.038) | -5 % |
| share_pair, share_pair_flicker | -120.19, -126.54 | -117.37, -119.79 | +2.8, +6.7 dB |
| share_gates, share_vbt | -101.53, -107.72 | -101.46, -107.26 | +0.1, +0.5 dB |
| amp_tau_ns | 0.335 | 0.363 | +8 % |
| ngspice CPU time of the chain | 214.7 CPU-min (4911 s wall) | 118.3 CPU-min (2991 s wall) | -45 % |

The 2 ps run doubles the numerical drift. It makes the pulse fits two to five times worse, and
it moves the two largest flicker shares by 3 to 7 dB. The total moves only 0.23 dB, because the
gate resistors and VBT dominate it, and those are read on .noise and on the sensitivity steps.
The check fails, so isf keeps TSTEP = 1 ps (pushpush/isf_run.py). The 1 ps run gave -99.7355
dBc/Hz, the same to the last digit as the CI run of 9bf0b1e with TAU_MAX 0.5 ns and T_FIRST up
to 34 ns: at tt neither bound is reached.

At ss_hot and 2 ps the amplitude time constant read 0.481 ns and the first pulse fell at 34 ns.
The CI run of 9bf0b1e read 0.449 ns at 1 ps, and the CI run of 5c3f050 found the settling at
30 ns.

Bounds (review K6). The runs above used TAU_MAX 0.6 ns and T_FIRST up to 38 ns. Those bounds
make the pulse-free run 77 ns at 1 ps, against 65.6 ns before. In the CI run of 1eff2d8
(2026-12-23, started 23:24), isf began 31 min in. At 78 min in, its two pulse-free runs had
used 37.6 CPU-min each and were still running, with the pulse round still to come. That was
on course to pass isf's 90-minute limit and CI's 120 minutes. The bounds are now TAU_MAX
0.55 ns, a fifth above 0.449 ns, and T_FIRST up to 34 ns, 4 ns after 30 ns. That makes the
pulse-free run 68.6 ns. The 0.481 ns read at 2 ps lies within 0.55 ns; the 34 ns settling read
at 2 ps lies at the bound itself. The 2 ps ss_hot run also drifted 2.28 mrad against
steps of 4.16 mrad rms, with residuals up to 0.295 rad/pC. That is one more reason not to take
isf to 2 ps.
