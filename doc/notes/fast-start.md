# The first fast-start left the bias unsettled

- **What failed:** osc at tt (2026-12-21): no oscillation in 20 ns; VBT reached 0.12 V of its
  0.79 V. A first fix with boost branches (40 x the reference during FS) left VBT at 0.29 V
  after 10 ns.
- **Cause:** the 1 MOhm / 5 pF filter needs 5 us; the boost diode shared the reference node and
  starved it, and the boost PMOS (1.3 pF of gate on PG) slewed from 100 uA in about 10 ns.
- **Fix:** no boost: the filter's source is made low in impedance by its own current (VB0 at 1 mA,
  245 ohm; VB_VAR's stack at 0.5 mA), bypassed by a transmission gate during a 12 ns one-shot, so
  the capacitors end FS within 0.1% of their final level with no ratio to match.
- **Run that shows it:** osc at tt: VBT 0.753 V at 15 ns and at 20 ns, start-up 4.2 ns.
