* pp_couple: the coupling pair that forces X and Y 180 degrees apart at 2f (R1).
* Ports: X Y VBT VSS
*   X, Y  common-source nodes of cores I and Q: Mc1 and Mc2 are also the cores' tails
*   VBT   filtered tail bias from pp_bias (about 0.8 V at tt)
* Mc1's gate is AC-coupled from Y, Mc2's from X; their sources are joined by Cj (a short at
* 2f) and each degenerated to VSS by Rs. The architecture's baseline (each gate from its own
* drain) locked the cores in phase in the transistors: doc/notes/coupling-sign.md. Core I's
* tail current at 2f, with the source node vs = gm Rs (k vX + k vY) / (2 (1 + gm Rs)):
*   i(Mc1) = I0 + y_self v_X + y_cross v_Y
*   y_cross = (gm k / 2) (1 + 1 / (1 + gm Rs)),  y_self = -(gm k / 2) gm Rs / (1 + gm Rs)
* with gm = 31 mS, k = 0.9, Rs = 40 ohm: gm Rs = 1.24, y_cross = +19.2 mS, y_self = -7.7 mS.
* Across X - Y the pair is a negative conductance of -(gm k / 2) = -14 mS, which with coil_res
* sustains the antiphase (quadrature) 2f mode; in-phase X, Y see +7.7 mS: the mode bench
* (R1) shows quadrature from every start.
* Sizing: tables/nmos_L0.13.csv.
.subckt pp_couple X Y VBT VSS
* Mc1, Mc2: 3 mA each (the core current, set by the mirror alone), gm/ID = 10.4 S/A at
* VGS = 0.6 V (row 0.600): 18.4 uA/um -> 168 um, 60 fingers of 2.8 um; gm = 31 mS. The
* coupling needs the gm: with 84 um (gm 24 mS) the band's low end lost quadrature
* (doc/notes/coupling-strength.md).
XMC1 X G1 S1 VSS sg13_lv_nmos w=168u l=0.13u ng=60
XMC2 Y G2 S2 VSS sg13_lv_nmos w=168u l=0.13u ng=60
* Cc: k = Cc/(Cc + Cgg) = 0.9 with Cgg = 168 um x 1.3 fF/um = 218 fF -> Cc = 1.94 pF
* (36 x 36 um MIM). k = 0.6 pulled the cores out of an in-phase start too slowly at code 7
* (doc/notes/coupling-strength.md).
XCC1 Y G1 cap_cmim w=36u l=36u
XCC2 X G2 cap_cmim w=36u l=36u
* Rb: 2 kOhm (rppd, 7.6 sq): far above the gate node's 4 ohm at 20 GHz, so k holds; small
* so that its thermal noise into the tail (5.8 nV, 80 pA of tail current) stays below the
* low-frequency phase-noise budget.
XRB1 G1 VBT VSS rppd w=0.5u l=3.8u
XRB2 G2 VBT VSS rppd w=0.5u l=3.8u
* Rs: 40 ohm (rsil, 7.8 ohm/sq, 5.1 sq): 0.12 V at 3 mA; it sets y_self against y_cross.
XRS1 S1 VSS VSS rsil w=4u l=20u
XRS2 S2 VSS VSS rsil w=4u l=20u
* Cj: 1 pF (25.8 x 25.8 um), 8 ohm at 20 GHz against Rs = 40 ohm.
XCJ S1 S2 cap_cmim w=25.8u l=25.8u
* estimated wire loads (removed once drawn)
Cw_G1 G1 VSS 3f
Cw_G2 G2 VSS 3f
Cw_S1 S1 VSS 5f
Cw_S2 S2 VSS 5f
.ends pp_couple
