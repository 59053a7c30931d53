# The amplitude window: stress above, 2f at X below

The first cut ran voltage-limited: at tt, code 0, VT 0.98 V the pairs saw 1.92 V from gate to
drain, 2.37 V at ff_hot (review D4), above the kit's VGS limit of 1.65 V. This note bounds the
core amplitude Vd (peak differential across a tank) from both sides and says what was chosen.

**Upper edge (rows vstress, vds_off, at 1.32 V).** A pair device's gate to drain is Vd; the on
device's gate to source at the peak is VDD + Vd/2 - X_min. Measured on the transients (the osc
deck with the tank nodes saved, 2026-12-22), the second is the larger and sits at Vd + 0.03 V
at tt and Vd + 0.08 V at ff_hot: X follows the peaks. Drain to source equals gate to source
there. So 1.5 V allows Vd <= 1.47 V at tt and Vd <= 1.42 V at 1.32 V, for every code and VT.

**Lower edge (swing >= 200 mV budgeted, 150 mV the row).** The output is X - Y through the
buffers, whose gain from X's 2f to the output is 1.0 at 21 GHz, so 200 mV needs X's 2f at
100 mV and 150 mV needs 75 mV. X's 2f against Vd, measured on the same transients:

| circuit, corner, point | Vd (V) | X's 2f (mV) | output swing (mV) | gate-source (V) |
|---|---|---|---|---|
| first cut, tt, B=3 VT 0.54 | 1.68 | 254 | 489 | 1.77 |
| first cut, ff_hot, B=0 VT 0.98 (2 mA a core) | 1.93 | 303 | 545 | 2.01 |
| first cut at 1.95 mA a core, tt, B=3 VT 0.54 | 1.06 | 58 | 117 | 1.14 |
| shared tail, 2.4 mA, tt, B=3 VT 0.54, R=1 | 1.18 | 72 | 148 | 1.23 |
| shared tail, tt, B=3 VT 0.54, R=0 | 1.35 | 185 | 374 | 1.38 |
| shared tail, tt, B=0 VT 0.98, R=0 | 1.45 | 84 | 169 | 1.47 |
| shared tail, ff_hot, B=3 VT 0.54, R=1 | 1.24 | 115 | 221 | 1.34 |
| shared tail, ff_hot, B=3 VT 0.54, R=0 | 1.41 | 233 | 439 | 1.47 |
| shared tail, ff_hot, B=0 VT 0.98, R=0 | 1.47 | 103 | 195 | 1.55 |
| shared tail, ss_cold, B=3 VT 0.54, R=1 | 1.11 | 32 | not settled | 1.14 |
| shared tail, ss_cold, B=3 VT 0.54, R=0 | 1.24 | 118 | not settled | 1.26 |
| shared tail, ss_cold, B=0 VT 0.98, R=0 | 1.42 | 62 | not settled | 1.44 |
| shared tail, any corner, B=7 VT 0.1, any R | 0.93 to 1.07 | none: I and Q lock 180 degrees apart (not at ff_hot) | 0 to 57 | 1.07 to 1.18 |

X's 2f grows much faster than Vd (about Vd^3 in the first cut between 1.06 and 1.68 V), and
at equal Vd it is set by where the resonator sits against 2f: with the resonance at or just
above 2f (R = 0, about 21 GHz at rest, against 20.9 to 21.2 GHz at mid band) X carries 2.5
times the 2f it carries with the resonance 7 % below (R = 1, the first cut's table), and the
larger 2f also raises Vd (the tail's 2f drive). At the slow corners X's 2f is about two thirds
of tt's. So the window is not empty where the resonator fits: mid band gives 374 mV at tt with
1.38 V of stress. It is narrow at code 0, VT 0.98 V (2f 23.9 GHz, 14 % above the highest
resonance: 169 mV at 1.47 V), and at the low end no resonator code holds the antiphase mode
(doc/notes/low-band-lock.md). Vd also spans 1.45 / 1.03 = 1.4 from code 0 at 0.98 V to code 7
at 0.1 V (the coil's Rp goes with f^2); a code-dependent current (tried: 2.3 mA at code 0 to
2.86 mA at code 7) lost the lock at code 0 and did not bring code 7 out of its 180-degree state.
The band sweep (`make band`, doc/band_sweep.csv, tt) gives R = 0 the most swing at every code,
so the band table is R = 0 throughout.

**What it leaves.** Rejection: 40 to 57 dB where the cores lock in quadrature. The coupling:
y_cross = gm k / 2 = 13 mS on 84 to 185 mV of 2f at tt, 1.1 to 2.4 mA of injection against the
first cut's 19 mS on 254 mV: quadrature pulls in within 7 to 9 ns at tt, but at ss_cold and
ss_hot the envelope still moves 2 to 8 % at 20 ns, and at code 7, VT 0.1 V the antiphase mode
loses to the 180-degree one at every corner but ff_hot (doc/notes/low-band-lock.md). Start-up
at ss_cold: the bias settles within the fast-start (tune's bias_err_pct), the pull-in does not.
Phase noise: a current-limited core's frequency follows its current (405 MHz/mA measured at
tt against 56 in the first cut), so the tail's bias noise leads the estimate; its filter went
to 10 MOhm / 3 pF (doc/notes/tail-current.md). The carrier is about 1 dB smaller than the first
cut's at mid band.

**Chosen.** Current-limited cores at 2.4 mA each, held by the shared tail within 9 % over the
corners (doc/notes/tail-current.md), with the band table at R = 0: the stress rows hold at tt
and at mid band everywhere, and the pull-in holds at tt. vstress at ff_cold and ff_hot, code
0 (1.54 to 1.56 V, during start-up), the swing at code 0 and at the low end, start-up at
ss_cold and the band's low end stay pending with these figures. A bigger buffer (3 mA, 216 fF input) was tried with R = 1: its input took X's 2f down by as
much as it added gain (tt mid band 147 against 148 mV) and it was taken out. What the band's
ends need is a resonator that stays at or just above 2f over the whole band (finer or
differently placed steps than pp_bank2's 21.0, 19.4, 18.4, 17.4 GHz), or a coupling whose gm
does not come out of the core current; both are the next pass on pp_bank2 and pp_couple, not a
limit question.
