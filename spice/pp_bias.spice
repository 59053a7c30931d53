* pp_bias: reference mirror, filtered tail and varactor bias with an EN fast-start, buffer bias.
* Ports: IREF EN VBT VBB VB_VAR VDD VSS
*   IREF    100 uA from a source at VDD, into the reference diode
*   EN      enable, static CMOS; low: every current off and IREF shunted to VSS
*   VBT     tail bias of pp_couple (about 0.8 V), through a 1 MOhm / 5 pF filter (32 kHz, R4)
*   VBB     buffer gate bias (pp_buf)
*   VB_VAR  varactor gate bias (about 0.85 V): two stacked diodes, which track the varactors'
*           Vth (R3), through a 1 MOhm / 4 pF filter (40 kHz)
* Fast-start (R2): a one-shot FS of about 12 ns from EN's rising edge bypasses both filter
* resistors. Each filter is then charged by its own source, which is made low in impedance by
* its current (1 mA and 0.5 mA), so the capacitor ends FS within 0.1% of its final level; after
* FS nothing is left to settle but the filters' own 5 us (doc/notes/fast-start.md).
* Sizing: tables/nmos_L0.13.csv, tables/nmos_L0.5.csv, tables/pmos_L0.26.csv,
* tables/inverter_delay.csv.
.subckt pp_bias IREF EN VBT VBB VB_VAR VDD VSS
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

* --- reference: IREF into the diode MREF (one 2.8 um finger of Mc, pp_couple); MNC, two such
* fingers, copies 200 uA into the PMOS diode MPD, whose gate PG feeds every current that
* leaves from VDD. PMOS at L = 0.26 um, |VGS| = 0.675 V (tables/pmos_L0.26.csv,
* 12.5 uA/um): MPD 16 um. 200 uA slews PG's 0.4 pF in about 1 ns.
XMREF IREF IREF SR VSS sg13_lv_nmos w=2.8u l=0.13u ng=1
XRSR SR SRS VSS rppd w=0.5u l=1.6u
XMREN SRS EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* IREF shunt: EN low takes IREF to VSS, so the reference diode and every mirror are off.
XMSH IREF ENB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMNC PG IREF SC VSS sg13_lv_nmos w=5.6u l=0.13u ng=2
XRSC SC SCS VSS rppd w=1u l=1.6u
XMNCEN SCS EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMPD PG PG VDD VDD sg13_lv_pmos w=16u l=0.26u ng=8
* PG pulled to VDD while disabled, so that every PMOS copy is off.
XMPGU PG EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* --- tail bias VB0: MPR copies 1 mA (5 x MPD) into MRT, twenty 2.8 um fingers of Mc at its
* 17.9 uA/um, so Mc's 60 fingers carry 3 mA. MRT's source network replicates Mc's
* Rs = 40 ohm x 3 = 120 ohm: 85 ohm of rsil and the 35 ohm of the enable switch MRTEN
* (20 um at VGS = 1.2 V, Ron W = 0.71 kOhm um). At 1 mA VB0 is a 245 ohm source
* (1/gm + Rs), so C_F (5 pF) settles to 0.1% in 7 x 1.2 ns during FS.
XMPR VB0 PG VDD VDD sg13_lv_pmos w=80u l=0.26u ng=40
XMRT VB0 VB0 SRT VSS sg13_lv_nmos w=56u l=0.13u ng=20
XRSRT SRT SRTS VSS rsil w=4u l=43u
XMRTEN SRTS EN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10
* VBT filter: 1 MOhm (rhigh, 1.49 kOhm/sq, 670 sq) and 5 pF (57.7 um square MIM). Its thermal
* noise at 1 MHz is sqrt(4kT/R)/(2 pi f C) = 4 nV, 43 pA of tail current.
XRF VB0 VBT VSS rhigh w=0.5u l=335u
XCF VBT VSS cap_cmim w=57.7u l=57.7u
* Fast-start bypass: transmission gate across RF while FS is high (Ron about 300 ohm).
XTF_N VB0 FS VBT VSS sg13_lv_nmos w=4u l=0.13u ng=2
XTF_P VB0 FSB VBT VDD sg13_lv_pmos w=8u l=0.13u ng=4

* --- VBB: MPBB copies 100 uA into MBB, one 1.8 um finger at pp_buf's 55.6 uA/um.
XMPBB VBB PG VDD VDD sg13_lv_pmos w=8u l=0.26u ng=4
XMBB VBB VBB VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1

* --- VB_VAR: MPV copies 0.5 mA into two stacked diodes (L = 0.5 um, 100 um each, about 0.42 V
* each: tables/nmos_L0.5.csv, 5 uA/um near VGS = 0.42 V) above the enable switch MVEN (10 um,
* 35 mV). At 0.5 mA the stack is a 0.3 kOhm source, so C_F2 and the varactor gates settle
* within FS. Both diodes move with Vth as the varactors' onset does.
XMPV VV0 PG VDD VDD sg13_lv_pmos w=40u l=0.26u ng=20
XMV1 VV0 VV0 VV1 VSS sg13_lv_nmos w=100u l=0.5u ng=50
XMV2 VV1 VV1 VVS VSS sg13_lv_nmos w=100u l=0.5u ng=50
XMVEN VVS EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5
* VB_VAR filter: 1 MOhm (rhigh) and 4 pF (51.6 um square MIM): 5 nV at 1 MHz.
XRF2 VV0 VB_VAR VSS rhigh w=0.5u l=335u
XCF2 VB_VAR VSS cap_cmim w=51.6u l=51.6u
XTV_N VV0 FS VB_VAR VSS sg13_lv_nmos w=4u l=0.13u ng=2
XTV_P VV0 FSB VB_VAR VDD sg13_lv_pmos w=8u l=0.13u ng=4

* estimated wire loads (pp_bias keeps these; it is not drawn)
Cw_VBT VBT VSS 10f
Cw_VBB VBB VSS 10f
Cw_VBV VB_VAR VSS 10f
Cw_FS FS VSS 3f
Cw_FSB FSB VSS 3f
.ends pp_bias
