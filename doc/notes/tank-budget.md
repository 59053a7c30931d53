# Tank and X/Y capacitance: the budget against the transistors

- **What failed:** the architecture's 650 pH tank assumes 0.57 pF a side at the band top; an AC
  of pp_core at tt (leads included, coils removed) gives 0.33 pF at code 0, VT = 0.98 V and
  0.65 pF at code 7, VT = 0.1 V (0.44 pF at mid band). With 650 pH the band would sit near 30 GHz.
- **Cause:** the fixed part is smaller than budgeted (pair 0.10 pF, bank off-state 0.08, varactor
  minimum 0.06, wires and leads 0.04); the budget's 0.40 pF left room that nothing fills.
- **Fix:** L_tank = 1.00 nH from the measured span (1.96 in C, 1.40 in f) centred on 20.5 GHz;
  L_res from the AC of X - Y (0.37 pF a side at R = 0 with k = 0.6; with the final coupling
  pair, 168 um and 1.94 pF, the resonances sat near 18 GHz with 217 pH): 150 pH, bank2 units of
  11 um for the 1.27 ratio of resonances the band needs.
- **Run that shows it:** the AC probe (2026-12-21, tt); tune's band ends (signoff/pushpush.toml).
