* pp_couple: the cores' shared tail and the coupling pair that forces X and Y 180 degrees apart
* at 2f (R1, D2, D3, E3).
* Ports: X Y VBT VBC VSS
*   X, Y  common-source nodes of cores I and Q (DC about 0.45 to 0.7 V, 2f in antiphase)
*   VBT   filtered tail bias from pp_bias (MT's gate, about 0.5 V at tt)
*   VBC   cascode and coupling bias from pp_bias (Mc's gate DC, about 0.75 V at tt)
* MT sinks both cores' current, 2 x 2.4 mA, from the common source S of Mc1 and Mc2. Mc1 and
* Mc2 are MT's cascode (each core's current is the half of MT's that its Mc carries, held by
* the replica in pp_bias whatever the amplitude: the first cut's separate tails rose 57% at
* ff_hot from the 2f on their gates, doc/notes/tail-current.md) and the coupling pair: Mc1's
* gate is AC-coupled from Y, Mc2's from X. With S common and MT stiff, in the antiphase
* (quadrature) mode the pair is a differential transconductor with S a virtual ground:
*   i(Mc1) = I0 + y_cross v_Y + y_self v_X,  y_cross = gm k / 2,  y_self = -gm k / 2
* with gm = 29 mS and k = 0.9: y_cross = +13 mS, and across X - Y a negative conductance of
* -(gm k / 2) = -13 mS that, with coil_res and pp_bank2, sustains the antiphase 2f mode. The
* in-phase mode sees no conductance from the pair (i1 + i2 = 2 I0). X - Y loop on its own
* (D6): -gm k / 2 against the resonator's 150 ohm and the pair sources' loading (about
* 2 gm_pair = 26 mS a side at rest) gives (gm k / 2) / (G_res + G_src) = 13 / (6.7 + 13) = 0.66.
* The injection that locks the cores is y_cross times Y's 2f: 13 mS x 0.1 V = 1.3 mA against
* the first cut's 19 mS x 0.25 V; at the bounded amplitude it locks mid and high band at tt
* and not the low band (doc/notes/amplitude-window.md).
* Sizing: tables/nmos_L0.13.csv, tables/nmos_L0.26.csv.
.subckt pp_couple X Y VBT VBC VSS
* Mc1, Mc2: 2.4 mA each (the core current, amplitude window: doc/notes/amplitude-window.md) at
* gm/ID = 12 S/A (between rows 0.525 and 0.600: 11.9 uA/um, VGS about 0.56 V) -> 200 um, 80
* fingers of 2.5 um; gm = 29 mS. The higher gm/ID keeps the coupling's gm at the lower current
* (E3: the first cut had 31 mS at 3 mA).
XMC1 X G1 S VSS sg13_lv_nmos w=200u l=0.13u ng=80
XMC2 Y G2 S VSS sg13_lv_nmos w=200u l=0.13u ng=80
* Cc: k = Cc / (Cc + Cgg) = 0.9 with Cgg = 200 um x 1.2 fF/um = 240 fF -> Cc = 2.16 pF (38 um
* square MIM).
XCC1 Y G1 cap_cmim w=38u l=38u
XCC2 X G2 cap_cmim w=38u l=38u
* Rb: 500 ohm (rppd, 264 ohm/sq, 1.9 sq): far above the gate node's 3.5 ohm at 20 GHz, so k
* holds; it charges Cc + Cgg in 1.2 ns (E3). Its noise reaches the cores differentially.
XRB1 G1 VBC VSS rppd w=2u l=3.8u
XRB2 G2 VBC VSS rppd w=2u l=3.8u
* MT: 4.8 mA at L = 0.26 um, 12 uA/um (between rows 0.450 and 0.525 of nmos_L0.26, VGS about
* 0.47 V, gm/ID 10.6, VDSsat about 0.15 V) -> 400 um, 40 fingers of 10 um; L = 0.26 um halves
* the gate that the fast-start charges against L = 0.5 um. Its drain S sits at VBC - VGS(Mc),
* about 0.2 V, as its replica's in pp_bias does, so that no output conductance enters the copy.
XMT S VBT VSS VSS sg13_lv_nmos w=400u l=0.26u ng=40
.ends pp_couple
