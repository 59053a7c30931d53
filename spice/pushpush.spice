* pushpush: the whole 20 GHz push-push quadrature LO.
* Ports: VDD VSS EN IREF VT B0 B1 B2 R0 R1 OUTP OUTN
*   EN        enable, static CMOS
*   IREF      100 uA from a source at VDD
*   VT        tuning voltage, 0.1 to 0.98 V
*   B2..B0    core code (7 = lowest band), R1..R0 resonator code (band table, README)
*   OUTP/OUTN 20 GHz differential output near VDD - 0.3 V, to be AC-coupled
.subckt pushpush VDD VSS EN IREF VT B0 B1 B2 R0 R1 OUTP OUTN
XCORE VDD VSS VT VB_VAR B0 B1 B2 R0 R1 VBT VBC VBB IP IN QP QN X Y OUTP OUTN pp_core
XBIAS IREF EN VBT VBC VBB VB_VAR VDD VSS pp_bias
XLI IP IN VDD coil_tank
XLQ QP QN VDD coil_tank
* coil_res keeps its DC path between X and Y (D3): with the tail held by MT the cores share
* their current evenly at ss_cold (2.24 and 2.26 mA), and DC blocks in series made the
* quadrature pull-in slower there (doc/notes/ss-cold-lock.md).
XLR X Y coil_res
* estimated wire loads: coil leads, 15 fF a terminal (they stay once the core is drawn)
Cw_LIP IP VSS 15f
Cw_LIN IN VSS 15f
Cw_LQP QP VSS 15f
Cw_LQN QN VSS 15f
Cw_LX X VSS 15f
Cw_LY Y VSS 15f
.ends pushpush
