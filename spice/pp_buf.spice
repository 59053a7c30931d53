* pp_buf: AC-coupled common-source 20 GHz output buffer.
* Ports: IN OUT VBB VDD VSS
*   IN   X or Y (2f node), about 0.1 V peak at 20 GHz at the bounded amplitude
*   OUT  OUTP or OUTN, DC about VDD - 0.35 V, into 20 fF (bench) plus 10 fF of wire
*   VBB  gate bias from pp_bias (replica at the same current density)
* Sizing: tables/nmos_L0.13.csv.
.subckt pp_buf IN OUT VBB VDD VSS
* Cin: 216 fF (12 x 12 um); with MB's 70 fF of gate, 0.76 of X's swing reaches the gate and X
* sees 53 fF.
XCIN IN G cap_cmim w=12u l=12u
* Rbb: 5 kOhm (rppd, 19 sq): far above the gate node's 40 ohm at 20 GHz.
XRBB G VBB VSS rppd w=0.5u l=9.5u
* MB: 3 mA in 54 um, 18 fingers of 3 um: 55.6 uA/um, between rows 0.725 and 0.750 (53 and
* 63 uA/um): VGS about 0.73 V, gm/ID 6.9 S/A, gm = 21 mS. The first cut's 2 mA gave about 1.0
* from X's 2f to the output at 21 GHz, too little at the bounded amplitude (E2).
XMB OUT G VSS VSS sg13_lv_nmos w=54u l=0.13u ng=18
* RL: about 120 ohm (rppd, 6 um wide, 0.4 sq and its heads): 0.36 V drop at 3 mA; gm RL = 2.5
* with a pole near 20 GHz into 65 fF.
XRL VDD OUT VSS rppd w=6u l=2.4u
* estimated wire loads (removed once drawn)
Cw_G G VSS 3f
Cw_OUT OUT VSS 10f
.ends pp_buf
