# The start noise's breakpoints set the extracted runs' step

- **What failed (review K7):** the extracted runs cost 250 to 400 CPU-s each, and the CI run of
  1eff2d8 took 122 min. A 3 ns piece of the osc deck at tt (2026-12-24, ngspice `rusage all`)
  took 6635 time points, 2.2 a ps, against a largest step of 2 ps. Without the four noise
  sources, the same piece took 1514 points.
- **Cause:** the tank noise was four `trrandom(2 2p ...)` current sources, one new value every
  2 ps for the whole run (isf's: every 1 ps). Each new value is a breakpoint of the transient.
  After every breakpoint ngspice (src/spicelib/analysis/dctran.c) cuts the next step to a tenth
  of the smaller of the last step and the interval, and the order to one. So the runs stepped at
  0.2 to 0.8 ps, mostly at first order. That is four to five points per ps, to the run's end.
- **Fix:** benches/start_noise.spice, written by `python3 -m pushpush.start_noise`, has one PWL
  current a tank node. It has a point every 20 ps, up to 8 ns, each value `agauss(0, isig, 1)`,
  so signoff's seed of each run and sample draws it. isig = 1.18 uA keeps the density at
  4kT/300 ohm, white to 25 GHz. Past 8 ns the run has no breakpoint.
  - osc.sp and tune.sp include the file.
  - isf includes it in place of its gated trrandom sources. Those were gated off at 8 ns, but
    their breakpoints went on.
  - mode writes its own seeded streams on the same grid, with the in-phase kick as a source of
    its own.
  - Runs outside signoff (make osc, isf, mode, band) now fix the seed (`.option seed=1`,
    pushpush.sim.SEED). They had none: two `make osc` runs at tt locked in opposite sequences.
- **The run that shows it:** `make osc` at tt, code 3, VT 0.54 V, 2 ps step, gear with
  reltol 1e-4. Each run was alone on one core of the 8, 2026-12-24.
  - With trrandom, it took 262 CPU-s to its stop at 16 ns (README, Time).
  - With start_noise, it took 153 s to the same stop.
  - From 8 ns on, its steps average 1.04 ps. The truncation error at reltol 1e-4 now sets them,
    not the noise. The method and tolerance that follow from this are in the time-step note
    (Method and tolerance).
