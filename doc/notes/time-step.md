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
