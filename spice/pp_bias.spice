* pp_bias: reference mirror, the tail's replica with its filter, fast-start and boosted replica,
* the cascode and coupling bias, the varactor bias and the buffer bias.
* Ports: IREF EN VBT VBC VBB VB_VAR VDD VSS
*   IREF    100 uA from a source at VDD, into the reference stack (RC, MREFC, MREF)
*   EN      enable, static CMOS; low: the bias mirrors off and IREF shunted to VSS through the
*           reference stack (so the pin and the mirror gates sit at their working levels and
*           nothing of the reference slews at EN, review K2). Low does not turn every current
*           off: VB0 goes to VSS, but VBT is held by its 10 MOhm / 3 pF filter and VBC is pulled
*           to VDD, so MT, and the cores, stay on until VBT's filter discharges (tens of
*           microseconds); the banks' VDD/2 dividers keep drawing current
*   VBT     tail bias of pp_couple (MT's gate, about 0.46 V at tt), through a 10 MOhm / 3 pF
*           filter (3.9 kHz with MT's and MTRB's gates, R4); for the first 5 to 9 ns after EN a
*           boosted replica drives it directly, then a bypass ties it to the replica until FS ends
*   VBC     cascode and coupling bias of pp_couple (Mc's gates, about 0.80 V at tt), not filtered
*   VBB     buffer gate bias (pp_buf)
*   VB_VAR  varactor gate bias (about 0.86 V at tt): two stacked diodes, which track the
*           varactors' Vth (R3), through a 4 MOhm / 4 pF filter (10 kHz)
* At EN (K2, doc/notes/bias-at-enable.md): the reference is already at its working level; PG,
* the tail mirror's PMOS gate, carries only MPD, MPR, MPBCQ and MPBB and slews in about 1 ns; the
* boosted replica BR (1.7 mA, at MT's current density) charges VBT's 4.1 pF from 0 V and holds
* it at the replica level until BST ends (about 7 ns at tt, 5.5 at ff, 9 at ss_cold); then the
* bypass (FSX = FS and not BST) ties VBT to VB0 until FS ends (13 ns at tt, 10.5 at ff, 17 at
* ss_cold).
* Sizing: tables/nmos_L0.13.csv, tables/nmos_L0.26.csv, tables/nmos_L0.5.csv,
* tables/pmos_L0.13.csv, tables/pmos_L0.26.csv, tables/pmos_L0.5.csv, tables/inverter_delay.csv.
* The kit's model gives a finger's current per um rising with the finger's width (a 8.33 um finger
* of L = 0.26 um carries 5 % less per um than a 10 um one at the same bias): every copy that must
* hold a ratio uses its reference's finger width, and the ratio is a finger count.
.subckt pp_bias IREF EN VBT VBC VBB VB_VAR VDD VSS
* --- enable logic and one-shots. ENB = !EN (8/16 um: it drives both RC delays, two NOR gates and
* the reference's charge-compensation capacitors). FS: D = ENB delayed (70 kOhm x 0.25 pF =
* 17.5 ns); ENd = !D; FS = NOR(ENB, ENd) is high from EN rising until D crosses VDD/2 (0.69 tau,
* 12 ns). Inverters Wn = 1 um, Wp = 2 um (tables/inverter_delay.csv, 1 um row).
XIEN_N ENB EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XIEN_P ENB EN VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
XRD ENB D VSS rppd w=0.5u l=132u
XCD D VSS cap_cmim w=12.9u l=12.9u
XID_N ENd D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XID_P ENd D VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNOR_NA FS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNOR_NB FS ENd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNOR_PA NP ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XNOR_PB FS ENd NP VDD sg13_lv_pmos w=4u l=0.13u ng=2
XIFS_N FSB FS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIFS_P FSB FS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* BST (boost): D2 = ENB delayed (35 kOhm x 0.25 pF = 8.8 ns), three inverters square its slow
* edge into ENd2, BSTN = NOR(ENB, ENd2) is high from EN until D2 crosses the inverter threshold
* (6.8 ns at tt, 5.5 at ff_hot, 9.1 at ss_cold in the probe runs), always inside FS and after
* 4.2 ns.
XRD2 ENB D2 VSS rppd w=0.5u l=66u
XCD2 D2 VSS cap_cmim w=12.9u l=12.9u
XID2_N ENd2A D2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XID2_P ENd2A D2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XID2B_N ENd2B ENd2A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XID2B_P ENd2B ENd2A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XID2C_N ENd2 ENd2B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XID2C_P ENd2 ENd2B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XNB_NA BSTN ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNB_NB BSTN ENd2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNB_PA NPB ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XNB_PB BSTN ENd2 NPB VDD sg13_lv_pmos w=8u l=0.13u ng=4
* Tapered buffer (x3 a stage, tables/inverter_delay.csv): BSTB turns the BR's source off and BST
* its sink one inverter later, within about 50 ps at ss_cold, so the 1.7 mA that flows through
* VBT while they disagree moves VBT by 20 mV at most, which the bypass removes before FS ends.
XIB0_N BST1 BSTN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIB0_P BST1 BSTN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XIBA_N BST2 BST1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XIBA_P BST2 BST1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6
XIB1_N BSTB BST2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XIB1_P BSTB BST2 VDD VDD sg13_lv_pmos w=48u l=0.13u ng=24
XIB2_N BST BSTB VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XIB2_P BST BSTB VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16
XIB3_N BSTB2 BST VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XIB3_P BSTB2 BST VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
* FSX = FS and not BST = NOR(FSB, BST), buffered: the bypass is open while the BR drives VBT
* (else the bypass would pull VB0, and with it the BR's own level, towards VBT).
XNX_NA FSXN FSB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNX_NB FSXN BST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNX_PA NPX FSB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XNX_PB FSXN BST NPX VDD sg13_lv_pmos w=4u l=0.13u ng=2
XIX1_N FSXB FSXN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIX1_P FSXB FSXN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XIX2_N FSX FSXB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XIX2_P FSX FSXB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4

* --- reference: IREF through RC (2.5 kOhm, rppd 9.4 sq) into MREF's gate RG; MREFC, gate on the
* IREF pin (RG + 0.25 V), is MREF's cascode, so MREF's drain SRF sits at RG + 0.25 V - VGS(MREFC),
* 0.20 to 0.26 V over the corners, inside MREF's saturation and low enough that MNC's cascode
* still saturates under PG at ss_cold (PG 0.43 V there). MNC and its cascode MNCC copy the stack
* six times, so MNC's drain sits at MREF's drain level at every corner (K2; the first cut's MNC
* drain sat at PG, 0.25 V under MREF's at ss_cold and 0.2 V over at ff, -5.5 to +3.8 %).
* MREF: 10 um (2 fingers of 5 um), L = 0.5 um, 10 uA/um (nmos_L0.5 row 0.450: 9.4 uA/um, gm/ID
* 10, VGS 0.45 V at tt): moderate inversion, VDSsat about 0.17 V. MREFC: one 10 um finger,
* L = 0.26 um, 10 uA/um (nmos_L0.26 rows 0.450 to 0.475), VGS about 0.47 V with body effect.
* MNC 60 um (12 fingers of 5 um), MNCC 60 um (6 of 10 um): 600 uA.
XRC IREF RG VSS rppd w=1u l=9.4u
XMREFC RG IREF SRF VSS sg13_lv_nmos w=10u l=0.26u ng=1
XMREF SRF RG VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
XMNC SNC RG VSS VSS sg13_lv_nmos w=60u l=0.5u ng=12
XMNCC DNC IREF SNC VSS sg13_lv_nmos w=60u l=0.26u ng=6
* MNCEN: MNC's enable, above its cascode (a source switch would add its drop to MNC's VGS);
* 60 um, about 10 mV at 600 uA.
XMNCEN PG EN DNC VSS sg13_lv_nmos w=60u l=0.13u ng=24
* MPD: 130 um (26 fingers of 5 um), L = 0.5 um, 4.6 uA/um (pmos_L0.5 row 0.600: 5.2 uA/um,
* |VGS| 0.6 V at tt). PG carries only MPD, MPR, MPBCQ and MPBB (400 um, 1.7 pF): 600 uA slews
* it past the PMOS threshold in about 1 ns at ss_cold (the first cut's PG carried 624 um and took
* 2 ns).
XMPD PG PG VDD VDD sg13_lv_pmos w=130u l=0.5u ng=26
* PG pulled to VDD while disabled, so that every PMOS copy is off.
XMPGU PG EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* Charge compensation: when MNC (at EN) and MNB (at BST's end) start or stop, their channels and
* their cascodes' change charge from RG and the IREF pin (about +50 mV on RG at ss_cold, 1 ns to
* recover at 100 uA). 42 fF (5.3 um MIM) from ENB, which falls at EN, and from BSTB, which rises
* when MNB stops, onto the IREF pin, and 15 fF (3.2 um MIM) onto RG, take out most of it: RG
* within 1 % of its final level 0.5 ns after EN at ss_cold (probe runs, 2026-12-23).
XCKT IREF ENB cap_cmim w=5.3u l=5.3u
XCKT2 IREF BSTB cap_cmim w=5.3u l=5.3u
XCKR RG ENB cap_cmim w=3.2u l=3.2u
XCKR2 RG BSTB cap_cmim w=3.2u l=3.2u

* --- VBCQ: a quiet copy of VBC at half its current (MPBCQ 50 um = 10 fingers of MPD's 5 um,
* 230 uA; MBCQ 20 um = 8 fingers of MBC's 2.5 um; RBCQ twice RBC) for the cascodes of the
* replicas (MCR, MCRB) and of MN2. VBC itself sags by up to 0.15 V while the cores start (Cc
* couples X and Y into Mc's gates), and a replica cascoded from it sat 10 % off while it did.
XMPBCQ VBCQ PG VDD VDD sg13_lv_pmos w=50u l=0.5u ng=10
XMBCQ VBCQ VBCQ SBCQ VSS sg13_lv_nmos w=20u l=0.13u ng=8
XRBCQ SBCQ SBCQS VSS rppd w=1u l=3.2u
* MBCQ's path opens about 1 ns after EN (ENB through 2.5 kOhm x 0.25 pF, one inverter), once PG
* carries MPBCQ's current: VBCQ then falls from VDD to its level instead of collapsing to the
* diode's threshold first (0.49 V against 0.72 V at ff_hot, which let the boosted replica run
* VBT 12 % over its level at 2.2 ns and the cores' gates to 1.59 V).
XRD3 ENB D3 VSS rppd w=0.5u l=9.45u
XCD3 D3 VSS cap_cmim w=12.9u l=12.9u
XID3_N EN3 D3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XID3_P EN3 D3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMBCQEN SBCQS EN3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMBCQU VBCQ EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* --- tail bias: a replica of pp_couple's stack at 1/5 of MT (D2). MPR copies 40/26 of MPD,
* 0.92 mA, into VB0; MCR (80 um = 32 fingers of Mc's 2.5 um, one fifth of Mc1 + Mc2), gate on
* VBCQ, is the cascode of MTR (80 um = 8 fingers of MT's 10 um, one fifth of MT), whose gate is
* VB0 itself: MT carries 5 x 0.92 = 4.62 mA at DC, 2.31 mA a core, 4 % under the design value
* of pp_couple, because the 2f on S raises the tail's mean current by 2 % (ss_cold) to 7 % (tt,
* ff) while the cores oscillate: the ratio centres tune's tail_err_pct between ss_cold (low) and
* ff_hot (high) (doc/notes/bias-at-enable.md).
XMPR VB0 PG VDD VDD sg13_lv_pmos w=200u l=0.5u ng=40
XMCR VB0 VBCQ ST VSS sg13_lv_nmos w=80u l=0.13u ng=32
XMTR ST VB0 VSS VSS sg13_lv_nmos w=80u l=0.26u ng=8
* VB0 held at VSS while disabled (MTR off, so that nothing flows while the gates precharge).
XMB0D VB0 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* --- PG2 for VBC and VB_VAR: MN2 (30 um = 3 of MT's 10 um fingers, 3/8 of MTR) with its
* cascode MN2C (30 um = 12 of Mc's fingers) on VBCQ copies the replica, 0.35 mA, into MPD2 (72 um
* = 18 fingers of 4 um, L = 0.5 um, 4.75 uA/um, pmos_L0.5 row 0.600). Off while VB0 is held at VSS.
XMN2 SN2 VB0 VSS VSS sg13_lv_nmos w=30u l=0.26u ng=3
XMN2C PG2 VBCQ SN2 VSS sg13_lv_nmos w=30u l=0.13u ng=12
XMPD2 PG2 PG2 VDD VDD sg13_lv_pmos w=72u l=0.5u ng=18
XMPG2U PG2 EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* --- boosted replica BR, on during BST: a replica of MT's stack at 1.74 mA (1.9 times the
* replica's) whose gate node is VBT itself, so VBT's 4.1 pF charge from the BR's current with no
* resistor in the path and settle with the BR's gm (about 17 mS, 0.2 ns) at the replica's level.
* Reference: MNB and MNBC copy the reference stack six times (600 uA, as MNC and MNCC), switched by
* MNBS above the cascode. PMOS mirror at L = 0.26 um (pmos_L0.26 row 0.600: 7.9 uA/um, |VGS|
* 0.6 V, gm/gds 44, a third of L = 0.5 um's gate a uA): MPDB 76 um (19 fingers of 4 um), MPB 220
* um (55 fingers): 2.89 x 600 uA = 1.74 mA. MPB's source switch MPBS (60 um) has its copy MPDBS
* (20 um) under MPDB, so both see the same drop.
XMNB SNB RG VSS VSS sg13_lv_nmos w=60u l=0.5u ng=12
XMNBC DNB IREF SNB VSS sg13_lv_nmos w=60u l=0.26u ng=6
XMNBS PGB BST DNB VSS sg13_lv_nmos w=60u l=0.13u ng=24
XMPDBS PDS ENB VDD VDD sg13_lv_pmos w=20u l=0.13u ng=8
XMPDB PGB PGB PDS VDD sg13_lv_pmos w=76u l=0.26u ng=19
XMPGBU PGB BST VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMPBS PBS BSTB VDD VDD sg13_lv_pmos w=60u l=0.13u ng=24
XMPB PB PGB PBS VDD sg13_lv_pmos w=220u l=0.26u ng=55
* Sink: MTRB (150 um = 15 fingers of MT's 10 um) and its cascode MCRB (150 um = 60 of Mc's 2.5 um)
* carry the BR's 1.74 mA at MTR's density (11.5 uA/um), so VBT settles at VB0's level.
XMCRB NCB VCB STB VSS sg13_lv_nmos w=150u l=0.13u ng=60
XMTRB STB VBT VSS VSS sg13_lv_nmos w=150u l=0.26u ng=15
* MCRB's gate VCB: VDD while disabled (so that joining VBCQ at BST's start shares no charge: a
* VCB held at VSS pulled VBCQ down by 0.5 V), VBCQ during BST, VSS after it (the sink off).
XMVCP VBCQ BSTB2 VCB VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMVCN VCB BSTB2 VCBN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMVCN2 VCBN EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMVCU VCB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* Switches onto VBT. After BST they are guarded: PB and NCB are tied to VB0 (GP, GN), so each
* switch sits at VBT - VB0, about 0 V, and leaks nothing into the 10 MOhm filter (SWN off with 0.4
* V across it leaks 41 nA at ff_hot, 0.6 nA at tt: 0.4 V through 10 MOhm). SWP's n-well is on VB0,
* not VDD, for the same reason (its drain junction would leak from VDD into VBT, as the bypass
* PMOS did: +2.2 mV at ss_hot); it also lowers its threshold. SWP 80 um: 0.22 V at 1.7 mA at
* ss_cold, which leaves MPB 0.33 V (its VDSsat about 0.2 V). SWN 40 um: its source NCB sits 0.25 V
* under VBT, VGS about 0.8 V at ss_cold.
XSWP PB BSTB VBT VB0 sg13_lv_pmos w=80u l=0.13u ng=32
XGP PB BSTB2 VB0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSWN VBT BST NCB VSS sg13_lv_nmos w=40u l=0.13u ng=16
XGN NCB BSTB2 VB0 VSS sg13_lv_nmos w=1u l=0.13u ng=1

* --- VBT filter: 10 MOhm (rhigh, 1.49 kOhm/sq, 6700 sq) and 3 pF (44.7 um square MIM) with MT's
* 0.8 pF and MTRB's 0.3 pF of gate: 3.9 kHz. Its thermal noise at 1 MHz is sqrt(4kT/R)/(2 pi f C)
* = 1.5 nV (1.7 nV before MTRB's gate), on MT's gm of 43 mS 65 pA of tail current. The cores
* push 253 MHz per mA more in each tail (isf at tt: 2 % of both cores' current drawn at S and
* read once settled), which makes that share_vbt -104.4 dBc/Hz; 2.5 MOhm / 2 pF (4.6 nV) would
* give about -95.
XRF VB0 VBT VSS rhigh w=0.5u l=3350u
XCF VBT VSS cap_cmim w=44.7u l=44.7u
* Bypass: transmission gate across RF while FSX is high, 80 um a side (about 500 ohm at ss_cold
* with VB0's 100 ohm: tau 2.2 ns, 3 tau from BST's end to FS's end at every corner). The PMOS's
* n-well is on VB0: no junction from VDD into VBT, and a lower threshold at mid-rail (D1).
XTF_N VB0 FSX VBT VSS sg13_lv_nmos w=80u l=0.13u ng=32
XTF_P VB0 FSXB VBT VB0 sg13_lv_pmos w=80u l=0.13u ng=32

* --- VBC: MPBC (96 um = 24 of MPD2's 4 um fingers) copies 0.46 mA into MBC (40 um, Mc's current
* density) above RBC (rppd, about 0.7 kOhm with its heads) and the enable switch MBCEN:
* VBC = VGS(Mc) + 0.3 V, so that S, MT's drain, sits at about 0.2 V (MT's VDSsat) and X keeps Mc
* in saturation down to about 0.35 V. VBC is not filtered. Its noise at 1 MHz, 37 nV/rtHz at tt
* from the reference and mirror chain (MREF, MN2, MPD2, MPBC, MTR, MPD; .noise of the DC
* operating point), moves the output by 0.87 GHz/V (isf's K_vbc at tt): through S, MT's drain,
* it moves MT's current and Mc's bias. It is the phase noise's largest share, -92.9 dBc/Hz at tt
* and -95.6 at ss_hot (doc/notes/tail-pushing.md).
XMPBC VBC PG2 VDD VDD sg13_lv_pmos w=96u l=0.5u ng=24
XMBC VBC VBC SBC VSS sg13_lv_nmos w=40u l=0.13u ng=16
XRBC SBC SBCS VSS rppd w=2u l=3.2u
XMBCEN SBCS EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4
* Precharge: VBC held at VDD while disabled, so that Mc's gates start near their final level
* against X and Y (Cc's charge moves by 0.3 pC instead of 2 pC at EN; R2, E3).
XMBCU VBC EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* --- VBB: MPBB (20 um = 4 of MPD's 5 um fingers) copies 92 uA into MBB, one 1.8 um finger at
* pp_buf's 55.6 uA/um. From PG, not PG2: the buffers' gates are AC-coupled to the tanks, and with
* VBB still at 0 V when the tanks first swing (PG2 follows VB0, 2.5 ns at ff_hot) they went
* 0.2 V under VSS, 1.59 V from their drains (tune at ff_hot, code 0, VT 0.98 V).
XMPBB VBB PG VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
XMBB VBB VBB VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1

* --- VB_VAR: MPV (200 um = 50 fingers of 4 um) copies 0.95 mA into two stacked diodes
* (L = 0.5 um, 200 um each, about 0.42 V each: tables/nmos_L0.5.csv, 5 uA/um near VGS = 0.42 V)
* above the enable switch MVEN (10 um, 35 mV). Both diodes move with Vth as the varactors' onset
* does. About 1 mA (200 um each): with 0.5 mA VB_VAR ended the fast-start 1.6 to 1.9 % off VV0 at
* ff_hot (bias_settle).
XMPV VV0 PG2 VDD VDD sg13_lv_pmos w=200u l=0.5u ng=50
XMV1 VV0 VV0 VV1 VSS sg13_lv_nmos w=200u l=0.5u ng=100
XMV2 VV1 VV1 VVS VSS sg13_lv_nmos w=200u l=0.5u ng=100
XMVEN VVS EN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10
* Precharge: VB_VAR and VV0 held at VDD while disabled (no current flows: MVEN is off); at EN
* the diodes pull them down to 0.85 V within the fast-start.
XMVU VV0 EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
* VB_VAR filter: 4 MOhm (rhigh, 2680 sq) and 4 pF (51.6 um square MIM): 2.6 nV at 1 MHz, a
* quarter of the first cut's 1 MOhm in power (S1, doc/notes/lowf-noise-budget.md).
XRF2 VV0 VB_VAR VSS rhigh w=0.5u l=1340u
XCF2 VB_VAR VSS cap_cmim w=51.6u l=51.6u
* Bypass 40 um a side: VB_VAR sits at 0.73 to 0.95 V, where the PMOS carries it at every corner.
XTV_N VV0 FS VB_VAR VSS sg13_lv_nmos w=40u l=0.13u ng=16
XTV_P VV0 FSB VB_VAR VDD sg13_lv_pmos w=40u l=0.13u ng=16

* estimated wire loads (pp_bias keeps these; it is not drawn)
Cw_VBT VBT VSS 10f
Cw_VBC VBC VSS 10f
Cw_VBB VBB VSS 10f
Cw_VBV VB_VAR VSS 10f
Cw_FS FS VSS 3f
Cw_FSB FSB VSS 3f
.ends pp_bias
