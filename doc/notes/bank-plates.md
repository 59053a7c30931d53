# Bank units on like plates (review K4)

- **Failed:** the drawn core loaded N more than P and Y more than X: the tank bench of `signoff run signoff/pp_core.toml` read pn_asym 1.88 % (IP 384.9, IN 392.3 fF), iq_asym 0.70 % (X 782.7, Y 788.2 fF) at tt (1.83 / 0.73 % ss_cold, 1.91 / 0.67 % ff_hot), and mid-band rejection fell from 53.8 dB (schematic) to 36.7 dB on the extraction.
- **Cause:** pp_bank_unit had `XCA P A` and `XCB B N`: P (X in pp_bank2) on a top plate and N (Y) on a bottom plate, whose Metal5 lies over the substrate, so every bank unit put its bottom plate's parasitic on N and Y only; a P/N imbalance puts the fundamental on X, in both cores alike, and X - Y does not cancel it.
- **Fix:** `XCB N B`: P, N, X and Y all on top plates, the switch nodes A and B on the bottom plates. pp_bank3's columns now reach CB's top plate from an N wire (TopMetal2) that is the P wire's image one MIM pitch down, and B reaches CB's bottom plate by a Metal2-Metal5 stack from the drain bus (the N strip between the rows is gone); pp_bank2's CB column is the CA column's mirror image (Y bus over it, B by Metal5 from the switch strap and a Metal5 tab to RB). Footprints and ports unchanged.
- **Shown by:** the same `signoff run signoff/pp_core.toml` after the fix (drc clean, lvs match, 36,640 um2): pn_asym 0.24 / 0.38 / 0.12 % and iq_asym 0.10 / 0.13 / 0.07 % at tt / ss_cold / ff_hot (IP 382.0, IN 381.1, X 782.6, Y 783.4 fF at tt); `signoff sim signoff/pushpush.toml osc --corner tt --samples 0` on this extraction: rej_db 44.8 dB at mid band (36.7 before; 53.8 on the schematic), the rest of the gap was OUTP's wire beside N (doc/notes/out-riser.md).
