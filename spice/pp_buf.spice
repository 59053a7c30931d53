* pp_buf: AC-coupled common-source 20 GHz output buffer.
* Ports: IN OUT VBB VDD VSS
*   IN   X or Y (2f node), 0.06 to 0.13 V peak at 20 GHz at the bounded amplitude (tune)
*   OUT  OUTP or OUTN, DC VDD - 0.3 V, into 20 fF (bench) plus 10 fF of wire
*   VBB  gate bias from pp_bias (replica at the same current density)
* Sizing: tables/nmos_L0.13.csv.
.subckt pp_buf IN OUT VBB VDD VSS
* Cin: 150 fF (10 x 10 um); with the 47 fF gate, 0.76 of X's swing reaches the gate and
* X sees 36 fF.
XCIN IN G cap_cmim w=10u l=10u
* Rbb: 5 kOhm (rppd, 19 sq): far above the gate node's 40 ohm at 20 GHz.
XRBB G VBB VSS rppd w=0.5u l=9.5u
* MB: 2 mA (architecture: power budget) in 36 um, 12 fingers of 3 um: 55.6 uA/um, between
* rows 0.725 and 0.750 (53 and 63 uA/um): VGS about 0.73 V, gm/ID 6.9 S/A, gm = 14 mS.
XMB OUT G VSS VSS sg13_lv_nmos w=36u l=0.13u ng=12
* RL: 150 ohm (rppd, 5 um wide): 0.3 V drop at 2 mA; gain gm RL = 2 with a 21 GHz pole
* into 45 fF.
* From X's 2f to the output about 1.0 at 21 GHz (tune at tt). A 3 mA buffer with a 216 fF Cin
* gave no more swing: its input took X's 2f down by as much (doc/notes/amplitude-window.md).
XRL VDD OUT VSS rppd w=5u l=2.5u
.ends pp_buf
