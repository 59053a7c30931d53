# Time step of the extracted runs: 1 ps kept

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

Frequency, rejection and quadrature agree within what the rows resolve; the swing moves 2.4 %.
The whole CI run fits its 100 minutes at 1 ps (README, Simulation times), so every bench keeps
1 ps; 2 ps is the lever if a later bench (the model's, issue of the frequency model) needs the time.
Runs that need only a frequency were not shortened: no bench here needs a frequency alone (tune,
osc, mode and band all judge swing, rejection or quadrature, which need the settled envelope).
