# The extracted core simulated five times slower than its schematic

- **What failed:** the first extracted netlist of pp_core (`signoff extract signoff/pp_core.toml
  pp_core`, Magic, C only) held 666 transistors where the schematic has 44: Magic writes every
  gate finger as its own device, and keeps the 92 dummies with all four terminals on VSS. A
  20 ns osc run at tt (`make osc CORNER=tt CODE=3 VT=0.54`, 2026-12-22) reached 3.2 ns in about
  4 minutes, some 25 minutes for the run against 5.3 CPU-min on the schematic (design review,
  E5); the run was stopped there. At that rate the benches' 336 CPU-min would have grown to over
  1,500, beyond the 100 minutes on 8 cores that CI has (D7).
- **Cause:** each finger is one more PSP instance; the 1,115 wiring capacitors cost little.
- **Fix:** pushpush/merge.py writes the project's netlist of the core (build/merged/pp_core.spice,
  named by signoff/pushpush.toml as pp_core's `extracted`): the fingers of one transistor (same
  model and L, gate and bulk, the same two diffusion nets in either order) as one device with w,
  ad, as, pd and ps summed and ng counted; the shorted dummies left out; every capacitor as
  Magic wrote it. signoff checks at each run that it matches the schematic and holds Magic's
  capacitance. It also names each device and the nets that LVS left unnamed (the bank units
  that nets cannot tell apart) after the schematic, so that the benches' probes and the noise
  groups of isf read the flat netlist (xoi_xm1, xbi_xu1a_a).
- **Run that shows it:** the same osc run on the merged netlist took 369 s (6.1 CPU-min): 20.89 GHz,
  36.7 dB, 374 mV, quadrature error 0.25 degrees, start-up 8.29 ns. The tank bench of
  signoff/pp_core.toml reads the node capacitances at tt on both netlists: X against Y differs
  by 0.70 % on Magic's (`signoff run signoff/pp_core.toml`) and 0.88 % on the merged one (the
  same deck by hand on build/merged/pp_core.spice), 2026-12-22: the merge moves a node's
  capacitance by about 1 fF of 645.
