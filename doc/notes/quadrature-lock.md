# The quadrature lock over the band: analysis, and a squarer of the other core not yet on main (review K1, K3)

Status: the circuit on main is still the coupling pair alone (the figures of the pending list).
The design this note arrives at, each core's tail driven by a squarer of the other core's tank,
is drawn and was run on its extraction at every corner, but it missed two rows that main meets
(tail_current and bias_at_4ns, below), so it stands on the branch quadrature-inject and not on
main.

- **What failed:** on the extracted core (issue 13's circuit, b422da9) the coupling pair alone
  holds quadrature only where the X/Y network carries a large 2f near antiphase to the core's
  own. Probe runs at tt, EN high from the start and the cores kicked 180 degrees apart at 0.1 ns
  (1 mA for 20 ps into IP and into QN), 20 ns, resonator code 0 (scratch probe decks around
  build/merged/pp_core.spice with spice/ of b422da9 and benches/drivers.spice, 2026-12-23):

  | B | VT (V) | 2f (GHz) | I - Q at 20 ns | within 3 deg of it from | X's 2f (mV) | X's 2f - core's 2f (deg) | Vd (V) | output (mV) |
  |---|---|---|---|---|---|---|---|---|
  | 0 | 0.1 | 20.95 | 89.7 | 5.25 ns | 122.5 | +170 | 1.44 | 259 |
  | 0 | 0.98 | 23.55 | 89.1 | 9.75 ns | 71.6 | +155 | 1.51 | 150 |
  | 3 | 0.1 | 19.68 | 178.6 (stays) | - | 3.1 | - | 1.15 | 8 |
  | 3 | 0.98 | 22.01 | 89.6 | 9.25 ns | 52.9 | +156 | 1.33 | 112 |
  | 7 | 0.1 | 18.25 | 123.5 (drifting) | - | 16.6 | +118 | 1.06 | 0 (not settled) |
  | 7 | 0.98 | 20.33 | 94.2 | 13.5 ns | 8.5 | -96 | 1.11 | 22 |

  "Core's 2f" is twice the phase of IP - IN at f; X's 2f is read over the last 0.5 ns. Three
  of six points give a counted run in quadrature (B = 7 at VT 0.98 V ends 4 degrees off with
  22 mV out, no counted run); where they do, X's 2f sits 155 to 170 degrees from the core's
  own and its size (53 to 123 mV) sets the output. The small-signal impedance of X - Y (an AC
  current between X and Y at the DC point with EN high, R = 0) peaks at 19.4 to 19.8 GHz with
  185 to 2,180 ohm, the cores' own negative conductance included, so it is no guide to the
  large-signal state; the transient figures above are.
- **The lock condition (analysis).** Each core is pulled by the 2f current that enters its
  common-source node. With the coupling pair alone that current is gm k / 2 (13 mS) times the
  other node's 2f, and the other node's 2f is the other core's own rectified swing through the
  X/Y network: about Vd^3, and small wherever the network's impedance at 2f is low or at the
  wrong phase. At B = 7, VT = 0.1 V: 13 mS x 16.6 mV = 0.2 mA against the core's 2.4 mA, a
  lock range of about (0.2 / 2.4) / (2 Q) = 0.3 % of f, a pull-in time constant near 6 ns, of the
  same order as the drift seen (K1: about 12 ns from EN). Mid band has 186 mV (2.4 mA of injection) and
  pulls in within 2 ns. So the low band needs a 2f injection that does not come out of the
  low band's own small 2f: one taken from the other core's tank, whose swing (0.5 V a side)
  is large at every code.
- **The design drawn: pp_inject.** Each core's tail node gets a PMOS squarer of the other core's tank:
  two PMOS (60 um, L 0.13) with gates AC-coupled to the other tank's two nodes, sources joined
  at PS (a 1.2 mA tail and 1 pF to VDD), drains on X (or Y). Their sum is even in the other
  tank's swing, so X receives a 2f current at twice the other core's phase, about 1 mA at every
  code; sourced by PMOS it makes quadrature the stable state (an NMOS squarer, sinking from X,
  has the opposite sign and locks in phase: review K1, fifth probe). MT carries the
  injectors' current too (7.2 mA, pp_bias's replica at one tenth), so each core keeps 2.4 mA.
  pp_bias gives the injectors' tail bias VBI and gate bias VGI (a replica that puts PS 0.25 V
  under VDD at every supply), VGI boosted during BST as VBT is.
- **Candidates tried.** Probe transients at tt unless named, 20 ns, resonator code 0 unless
  named; "k180": EN high from the start and the cores kicked 180 degrees apart, "k0": kicked in
  phase, "EN": the bench's start from EN with tank noise; output = OUTP - OUTN (2026-12-23).
  1. *Squarer with an ideal 1.2 mA tail* (60 um PMOS, 12 um MIMs, gates at 0.4 V, 2 pF at PS,
     MT's extra current as an ideal sink), around the old extraction: B = 7, VT 0.1 V locks from
     180 degrees in 4.5 ns with 161 mV out (X's 2f 68 mV, -170 degrees from the core's own), from
     EN in 8.75 ns with 183 mV; mid band 4.75 ns, 391 mV; top 6.5 ns, 154 mV. 0.6 mA: 11 ns,
     58 mV; 0.9 mA: 5.25 ns, 93 mV. R = 1 at B = 7: 10.75 ns, 107 mV. No capacitor at PS: no
     lock (48 mV at 92 degrees); gates at 0.2 V: 60 mV; 0.5 pF at PS as good as 2 pF (157 mV).
     At ss_cold from EN: mid band 12.8 ns to 90 %, B = 7 not settled at 20 ns.
  2. *Squarer with a 250 ohm source resistor* instead of the tail (120 um): 82 to 96 mV at B = 7
     and mid band stayed 180 degrees apart: taken out.
  3. *Chosen topology, ideal tail, 1 pF at PS*, the six points of the table above from 180
     degrees: five lock (B = 0: 4.75 / 7.75 ns, 308 / 154 mV; B = 3: 5.25 / 9 ns, 327 / 130 mV;
     B = 7, VT 0.1 V: 4.25 ns, 160 mV); B = 7, VT 0.98 V (2f 19.5 GHz) holds 180 degrees at every
     resonator code, and with 100 pF on VT too (so not the VT node).
  4. *pp_bias's real VBI and VGI*, MT's replica for 7.2 mA (schematic injectors around the old
     extraction): VGI slewed 0.4 V at 100 uA and the output drifted until 20 ns (fixed by VGI's
     BST boost); with the replica at a fifth the cores ran 2.75 mA and the top's Vd 1.67 V at
     ff_hot, power 21 mW (fixed by the replica at a tenth, MT 7.3 mA, 2.4 to 2.5 mA a core).
     Then tt from EN: B = 7 183 mV, start-up 6.0 ns; mid band 368 mV, 5.8 ns; top 154 mV; ss_cold
     B = 7 117 mV, 7.6 ns; ff_hot top 158 mV at Vd 1.46 V; but at ss_cold the top and mid band
     held an in-phase start (mid band from k0: -0.6 degrees at 20 ns; a boost of VBC during BST
     and 0.15 V less headroom at PS changed nothing). The injectors switched off (tails held at
     VDD, MT back at 4.8 mA) held in-phase starts at mid band at tt and ss_cold too, where the
     circuit without injectors leaves them within 5.25 ns: the injectors' drains (X and Y about
     a sixth more capacitance) had moved the X - Y resonance onto mid band's 2f.
  5. *coil_res* with the injectors (schematic, then the drawn injectors' extraction): 100 pH:
     four of six points without output; 120 pH: B = 7, VT 0.98 V locks from 180 (108 mV) but
     VT 0.1 V gives 35 to 51 mV; 135 pH: B = 7, VT 0.98 V 186 mV, VT 0.1 V 55 to 120 mV, mid band
     at ss_cold still held its in-phase start (5 degrees at 20 ns); 150 pH on the drawn injectors:
     B = 7, VT 0.1 V 265 mV from EN, but mid band at ss_cold held its in-phase start. 120 pH
     (1.96 ohm) is the one value where mid band at ss_cold leaves an in-phase start (3.5 ns,
     299 mV; 412 mV at tt).
  6. *Resonator codes at 120 pH on the drawn core*: B = 7, VT 0.1 V from EN: R = 0 51 mV, R = 1
     93 mV, R = 2 117 mV (99 mV ss_cold, 198 mV ff_hot), R = 3 67 mV (in phase at ss_cold);
     B = 7, VT 0.98 V from k0 with R = 2: held in phase. The top (B = 0, VT 0.98 V): R = 0 267 mV
     at Vd 1.60 V (286 mV, 1.61 V at ff_hot), R = 1 138 mV at Vd 1.475 V (154 mV, 1.46 V ff_hot).
- **What remains, and why.** The low band's swing: with 120 pH, the resonance that keeps mid band
  out of its in-phase state is too far above the low band's 2f for R = 0 and takes bank-switch
  loss at R = 2 (117 mV at tt against 265 mV at 150 pH and R = 0); the X/Y bank cannot place one
  resonance low enough for B = 7 without its switches. B = 7 at VT 0.98 V holds an in-phase start.
  The top's amplitude: where X's 2f is large the tail's 2f drive lifts Vd to 1.6 V (R = 0), and
  R = 1 trades it for 138 mV. Half the squarer's width (30 um, schematic injectors around the
  old extraction, 150 pH) kept 182 mV at the low end at tt but mid band at ss_cold still held an
  in-phase start (-5 degrees at 20 ns). Not tried: a bank2 whose lowest code has no switch in
  series, a code-dependent core current.
- **The drawn attempt on its extraction** (branch quadrature-inject: pp_inject drawn into
  pp_core by pushpush/lay_inject.py, drc clean, lvs 179 devices and 22 ports, 38,721 um2,
  iq_asym at most 0.11 %; coil_res 120 pH; band table R = 1 at B = 0, 0 at B = 1 to 3, 2 at
  B = 4 to 7; MT's replica at one tenth; buffers at 1.4 mA). `signoff sim
  signoff/pushpush.toml tune --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` and `... osc --corner
  tt` (2026-12-23), and one bias step earlier (replica and buffers as first drawn)
  `... mode --corner tt,ss_cold`:
  - band_low met at every corner for the first time: f_lo 17.80 (tt), 17.38 (ss_cold), 17.47
    (ss_hot), 18.19 (ff_cold), 18.25 GHz (ff_hot), each a counted run in quadrature;
  - quadrature met again: worst of 30 mismatch runs 1.94 degrees (sample 18), against 3.31 on
    main; power 17.1 to 18.6 mW over the samples, 17.86 nominal; rejection_mismatch 47.5 dB;
  - mode: all six starts in quadrature at tt (pull-in 4.5 to 5.4 ns) and ss_cold (7.0 to
    8.7 ns), the in-phase start included;
  - still short: the top (B = 0, VT 0.98 V) has not settled at 20 ns at tt, ss_cold and ss_hot
    (ff_cold 22.52, ff_hot 22.61 GHz count); swing at the low end 91 mV (tt), 88 (ss_cold), 57
    (ss_hot); start-up at ss_cold 9.8 ns at the low end, 8.4 ns at mid band, the top not
    settled; vstress 1.53 V at ff_cold (the resonator bank's switch with R = 1);
  - missed where main meets: tail_current 14.6 % at ss_cold and 14.3 % at ss_hot (the top's
    cores at 2.05 mA: S, MT's drain, sits at 0.14 to 0.17 V at ss_cold, under MT's VDSsat at
    7.2 mA, while VBC settles slowly behind Cc), and bias_at_4ns 2.8 % (ss_cold), 2.5 % (ss_hot)
    and 3.0 % (ff_hot): the boosted replica and MT's replica no longer agree within 2 % at 4 ns.
- **Three attempts at the low band, recorded** (all above): the squarer with an ideal tail; the
  squarer with its real bias at coil_res 150, 135 and 120 pH; the resonator codes at 120 pH on
  the drawn core. The low band now locks and counts at every corner, but its swing stays under
  150 mV wherever mid band's in-phase start stays unstable.
- **The tail current on the branch, measured** (probe runs of the whole oscillator on the
  branch's extraction from EN, B = 0 at VT 0.98 V, R = 1, 20 ns, with 0 V sources in series
  with MT and one injector's MTI; means over the last 2 ns, 2026-12-23):

  | corner | MT mA | MTI mA | core mA | S V | replica's ST V | VBT - VB0 mV | VBC / VBCQ V |
  |---|---|---|---|---|---|---|---|
  | tt | 7.08 | 1.195 | 2.33 | 0.203 | 0.212 | +5.6 | 0.817 / 0.834 |
  | ss_cold | 6.52 | 1.172 | 2.07 | 0.172 | 0.210 | +3.2 | 0.865 / 0.898 |
  | ff_hot | 7.29 | 1.227 | 2.41 | 0.237 | 0.205 | -0.2 | 0.758 / 0.749 |

  MT is to carry ten times the replica's 0.67 mA. Three errors add, and each reaches a core's
  current 1.5 times over (7.2 mA through MT for 2.4 mA a core):
  - VBT stays a few mV over VB0 at 20 ns (tt, ss);
  - S sits 38 mV under the replica's ST at ss_cold. VBC sags 33 mV under its quiet copy VBCQ,
    and Mc's gates sit 10 mV under VBC (gate current through Rb). MT is then at the edge of
    saturation;
  - the PMOS copy MPR works at VDD - VB0 against MPD's |VGS|, so its current follows VDD
    (high at ff, low at ss).

  MT drawn at 600 um (60 fingers) with its replicas scaled moved MT's current by under 1 % at
  each corner: 6.57 (ss_cold), 7.06 (tt), 7.29 mA (ff_hot). Headroom alone is not the cause.
- **Next, before the squarer can land:** S equal to the replica's ST (VBC as stiff as VBCQ, or
  the replica's cascode on VBC), MPR's drain held at MPD's level (or a cascoded copy), VBT's
  offset after the bypass opens; then the boosted replica matched again, then the low band's
  resonance.
