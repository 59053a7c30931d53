# The output wire ran beside the core's N wire (mid-band rejection on the extraction)

- **What failed:** after the like-plates fix (doc/notes/bank-plates.md) the extraction still read
  44.4 dB of mid-band rejection at tt against the schematic's 53.8 dB
  (`signoff sim signoff/pushpush.toml osc --corner tt --samples 0`, 89c3a8b's extraction).
- **Cause:** OUTP's Metal2 riser left the buffer's drain bus at its outer end, 2.3 um from the
  core's N edge wire and N's TopMetal2 riser to its port, over about 50 um: Magic gave IN-OUTP
  0.324 fF (and IN-xbufp_g 0.014 fF) where IP-OUTP has none, and the mirror image gave QN-OUTN
  the same. The fundamental goes straight into the output (I on OUTP, Q on OUTN, 90 degrees
  apart), so OUTP - OUTN does not cancel it. The tank's P/N capacitance was not the cause:
  total IN is 0.9 fF below IP either way.
- **Probes** (scratch copies of signoff's deck and merged netlist, tank noise off, tt, B = 3,
  VT = 0.54 V; nothing committed): as extracted 44.3 dB; IN-OUTP, QN-OUTN, IN-xbufp_g and
  QN-xbufn_g removed 64.0 dB (the f/2 left on OUTP and OUTN is then in phase, common mode);
  IN-X set equal to IP-X (and QN-Y to QP-Y) 31.9 dB (the 0.39 fF excess on IP-X partly
  cancels the tank's own fundamental at X: not a fix).
- **Fix:** pushpush/layout.py takes OUTP's riser up from the drain bus's inner end, 8.5 um
  from N's wires: IN-OUTP 0.093 fF (QN-OUTN alike), footprint and ports' names unchanged.
- **Run that shows it:** `python3 -m pushpush.layout && signoff extract signoff/pp_core.toml
  pp_core && python3 -m pushpush.merge`, then `signoff sim signoff/pushpush.toml osc --corner tt
  --samples 0` (2026-12-23): rej_db 44.43 -> 58.17 dB, f 21.069 -> 21.071 GHz, swing 349.6 ->
  348.8 mV, quadrature error 0.103 -> 0.103 degrees (tank noise off: 44.3 -> 57.8 dB).
  `signoff run signoff/pp_core.toml`: drc clean, lvs match, 36,640 um2; tank bench pn_asym
  0.30 / 0.44 / 0.17 % and iq_asym 0.10 / 0.13 / 0.07 % at tt / ss_cold / ff_hot (IP 382.0,
  IN 380.9 fF at tt: IN lost its 0.2 fF to OUTP).
- **Not taken:** 4 um more between the core and the buffer on top of this (the core 263.3 um
  wide, 37,789 um2) left IN-OUTP 0.012 fF and gave 61.3 dB (same command), 21.059 GHz.
