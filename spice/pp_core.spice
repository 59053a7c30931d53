* pp_core: the drawn core: both cores, their banks, the coupling pair, the resonator bank and
* the two buffers. The coils are outside it (pushpush).
* Ports: VDD VSS VT VB_VAR B0 B1 B2 R0 R1 VBT VBC VBB IP IN QP QN X Y OUTP OUTN
*   IP, IN / QP, QN  tank nodes of cores I and Q (to coil_tank A, B)
*   X, Y             the cores' common-source nodes (to coil_res A, B); X - Y carries 2f
.subckt pp_core VDD VSS VT VB_VAR B0 B1 B2 R0 R1 VBT VBC VBB IP IN QP QN X Y OUTP OUTN
XOI IP IN X VT VB_VAR VSS pp_osc
XOQ QP QN Y VT VB_VAR VSS pp_osc
XBI IP IN B0 B1 B2 VDD VSS pp_bank3
XBQ QP QN B0 B1 B2 VDD VSS pp_bank3
XC X Y VBT VBC VSS pp_couple
XBR X Y R0 R1 VDD VSS pp_bank2
XBUFP X OUTP VBB VDD VSS pp_buf
XBUFN Y OUTN VBB VDD VSS pp_buf
.ends pp_core
