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
