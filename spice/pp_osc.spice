* pp_osc: one 10 GHz NMOS cross-coupled core with its two MIM-coupled MOS varactors.
* Ports: P N S VT VB_VAR VSS
*   P, N    tank nodes, DC at VDD through the tank coil's centre tap, 0.5 to 0.73 V peak a side
*   S       common source of the pair (X or Y), tail and 2f output node
*   VT      tuning voltage, 0.1 to 0.98 V, on the varactors' source/drain
*   VB_VAR  varactor gate bias from pp_bias, about 0.9 V, supply-independent
* Sizing: tables/nmos_L0.13.csv and tables/nmos_L0.5.csv (tt, |VDS| = 0.6 V).
.subckt pp_osc P N S VT VB_VAR VSS
* M1, M2: 1.2 mA each at balance (2.4 mA core, held by pp_couple's MT), 24 uA/um -> 50 um,
* VGS about 0.63 V, gm/ID about 9.5 S/A (between rows 0.600 and 0.675): gm = 11 mS, so
* gm Rp/2 = 3.4 at the band bottom (Rp = 600 ohm differential): G >= 2.5 with the bank and
* varactor losses. The current, not the supply, sets the amplitude: 1.0 to 1.45 V peak
* differential (doc/notes/amplitude-window.md). 20 fingers of 2.5 um for the ABBA layout.
XM1 P N S VSS sg13_lv_nmos w=50u l=0.13u ng=20
XM2 N P S VSS sg13_lv_nmos w=50u l=0.13u ng=20
* Varactors (R3, R5): inversion-mode nmos, gate coupled to the tank through a MIM, channel
* on VT, gate held at VB_VAR. L = 0.5 um for its C ratio (table nmos_L0.5: Cgg 2.6 fF/um
* inverted against about 0.8 fF/um of overlap in depletion); 48 um gives 57 to 184 fF
* through the 0.49 pF MIM (probe at VB = 1.0 V), the 0.13 pF a side that the code overlap
* needs (architecture: tank budget). The MIM (18 x 18 um, 1.5 fF/um2) keeps the varactor's
* gate swing to 0.7 of the tank's and its DC at VB_VAR, so gate-to-channel stays below 1.5 V.
XCP P GP cap_cmim w=18u l=18u
XVP VT GP VT VSS sg13_lv_nmos w=48u l=0.5u ng=16
XCN N GN cap_cmim w=18u l=18u
XVN VT GN VT VSS sg13_lv_nmos w=48u l=0.5u ng=16
* Gate bias resistors: 5 kOhm (rppd, 264 ohm/sq, 19 sq): 6 kOhm seen from the tank at
* 10 GHz (tank Rp loses 5%); the R C of the gate (5 k x 0.65 pF = 3 ns) settles within
* the fast-start; its thermal noise is in the phase-noise estimate (isf).
XRGP GP VB_VAR VSS rppd w=0.5u l=9.5u
XRGN GN VB_VAR VSS rppd w=0.5u l=9.5u
.ends pp_osc
