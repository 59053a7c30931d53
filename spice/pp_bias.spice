* pp_bias: reference mirror, the tail's replica with its filter and fast-start, the cascode and
* coupling bias, the varactor bias and the buffer bias.
* Ports: IREF EN VBT VBC VBB VB_VAR VDD VSS
*   IREF    100 uA from a source at VDD, into the reference diode
*   EN      enable, static CMOS; low: every current off and IREF shunted to VSS
*   VBT     tail bias of pp_couple (MT's gate, about 0.46 V at tt), through a 10 MOhm / 3 pF
*           filter (4.2 kHz with MT's gates, R4), bypassed during the fast-start
*   VBC     cascode and coupling bias of pp_couple (Mc's gates, about 0.79 V at tt), not filtered
*   VBB     buffer gate bias (pp_buf)
*   VB_VAR  varactor gate bias (about 0.86 V at tt): two stacked diodes, which track the
*           varactors' Vth (R3), through a 4 MOhm / 4 pF filter (10 kHz)
* Fast-start (R2, D1): a one-shot FS of 13 ns (tt) to 17 ns (ss_cold) from EN's rising edge
* bypasses both filter resistors; VBC and VB_VAR start from VDD (precharged while disabled), VBT
* from VSS. doc/notes/tail-current.md gives the settling measured at each corner.
* Sizing: tables/nmos_L0.13.csv, tables/nmos_L0.26.csv, tables/nmos_L0.5.csv,
* tables/pmos_L0.5.csv, tables/inverter_delay.csv.
.subckt pp_bias IREF EN VBT VBC VBB VB_VAR VDD VSS
* --- enable logic and one-shot: ENB = !EN; D = ENB delayed (70 kOhm x 0.25 pF = 17.5 ns);
* ENd = !D; FS = NOR(ENB, ENd) is high from EN rising until D crosses VDD/2 (0.69 tau, 12 ns).
* Inverters Wn = 1 um, Wp = 2 um (tables/inverter_delay.csv, 1 um row).
XIEN_N ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIEN_P ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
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

* --- reference: IREF into the diode MREF (3.4 um, L = 0.5 um: about 29 uA/um, VGS 0.6 V at
* tt, table nmos_L0.5 row 0.600); MNC, six times MREF, copies 600 uA into the PMOS diode MPD,
* whose gate PG feeds every current that leaves from VDD. L = 0.5 um for output resistance with
* a small gate (IREF's 100 uA charges MREF and MNC in about 0.5 ns). MPD at 5 uA/um (table
* pmos_L0.5, |VGS| 0.6 V at tt): 120 um, so that PG sits near IREF's level at tt and MNC's VDS
* error against MREF's splits evenly between the slow and fast corners (doc/notes/tail-current.md).
XMREF IREF IREF SRS VSS sg13_lv_nmos w=3.4u l=0.5u ng=1
XMREN SRS EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* IREF shunt: EN low takes IREF to VSS, so the reference diode and every mirror are off.
XMSH IREF ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMNC PG IREF SCS VSS sg13_lv_nmos w=20.4u l=0.5u ng=6
XMNCEN SCS EN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XMPD PG PG VDD VDD sg13_lv_pmos w=120u l=0.5u ng=24
* PG pulled to VDD while disabled, so that every PMOS copy is off.
XMPGU PG EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* --- tail bias: a replica of pp_couple's stack at 1/5 of its current (D2). MPR copies 0.94 mA
* (1.57 x MPD) into VB0; MCR (80 um, one fifth of Mc1 + Mc2) with its gate on VBC is the
* cascode of MTR (80 um, one fifth of MT), whose gate is VB0 itself: the loop sets VB0 so that
* MTR carries the 0.94 mA with its drain at VBC - VGS(Mc), where MT's drain S sits in the core.
* MT then carries 5 x 0.94 = 4.7 mA at DC whatever X and Y do, as long as Mc stays in
* saturation; in oscillation the 2f on S raises it by 0 to 11 % (most at ff), so the cores sit
* at 2.4 mA, the design value (pp_couple), within 9 % over the corners.
XMPR VB0 PG VDD VDD sg13_lv_pmos w=188u l=0.5u ng=32
XMCR VB0 VBC ST VSS sg13_lv_nmos w=80u l=0.13u ng=32
XMTR ST VB0 VSS VSS sg13_lv_nmos w=80u l=0.26u ng=8
* VB0 held at VSS while disabled (MT off, so that nothing flows while the gates precharge).
XMB0D VB0 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* VBT filter: 10 MOhm (rhigh, 1.49 kOhm/sq, 6700 sq) and 3 pF (44.7 um square MIM) with MT's
* 0.8 pF of gate: 4.2 kHz. Its thermal noise at 1 MHz is sqrt(4kT/R)/(2 pi f C) = 1.7 nV, on
* MT's gm of 43 mS 73 pA of tail current; 5 pF did not settle within the fast-start at
* ss_cold (VBT 1.6 % off VB0 at its end, the tail 18 % low). The current-limited cores push 405 MHz/mA (isf at tt),
* so 2.5 MOhm / 2 pF (4.6 nV) gave share_vbt -88.7 dBc/Hz and a total of -87.9 against -92
* (doc/notes/tail-current.md); 1 pF left VBT 1.2 % off VB0 at FS end at ff from the bypass's
* charge.
XRF VB0 VBT VSS rhigh w=0.5u l=3350u
XCF VBT VSS cap_cmim w=44.7u l=44.7u
* Fast-start bypass: transmission gate across RF while FS is high. VBT sits near 0.52 V at
* ss_cold, where a 10 um NMOS with its gate at 1.08 V is 1.4 kOhm (probe, kit notes) and the
* PMOS is off: 80 um each side, about 500 ohm there in the run (D1).
XTF_N VB0 FS VBT VSS sg13_lv_nmos w=80u l=0.13u ng=32
XTF_P VB0 FSB VBT VDD sg13_lv_pmos w=80u l=0.13u ng=32

* --- VBC: MPBC copies 0.48 mA into MBC (40 um, Mc's current density) above RBC (rppd, about
* 0.7 kOhm with its heads) and the enable switch MBCEN: VBC = VGS(Mc) + 0.3 V, so that S, MT's
* drain, sits at about 0.2 V (MT's VDSsat) and X keeps Mc in saturation down to about 0.35 V.
* VBC is not filtered: its noise moves S, and MT's current only through MT's output conductance.
XMPBC VBC PG VDD VDD sg13_lv_pmos w=96u l=0.5u ng=16
XMBC VBC VBC SBC VSS sg13_lv_nmos w=40u l=0.13u ng=16
XRBC SBC SBCS VSS rppd w=2u l=3.2u
XMBCEN SBCS EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4
* Precharge: VBC held at VDD while disabled, so that Mc's gates start near their final level
* against X and Y (Cc's charge moves by 0.3 pC instead of 2 pC at EN; R2, E3).
XMBCU VBC EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* --- VBB: MPBB copies 100 uA into MBB, one 1.8 um finger at pp_buf's 55.6 uA/um.
XMPBB VBB PG VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
XMBB VBB VBB VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1

* --- VB_VAR: MPV copies 1 mA into two stacked diodes (L = 0.5 um, 200 um each, about 0.42 V
* each: tables/nmos_L0.5.csv, 5 uA/um near VGS = 0.42 V) above the enable switch MVEN (10 um,
* 35 mV). Both diodes move with Vth as the varactors' onset does. 1 mA (200 um each): with
* 0.5 mA VB_VAR ended the fast-start 1.6 to 1.9 % off VV0 at ff_hot (bias_settle).
XMPV VV0 PG VDD VDD sg13_lv_pmos w=200u l=0.5u ng=32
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
