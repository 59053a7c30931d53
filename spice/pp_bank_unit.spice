* pp_bank_unit: one switched-capacitor unit of the core and resonator banks.
* Ports: P N G BIAS VSS
*   P, N  the differential node pair (tank or X/Y)
*   G     the bit, static CMOS: VDD = on
*   BIAS  the switch nodes' bias: VSS when on, the bank's mid level (VDD/2) when off (R5)
* Sizing: tables/nmos_L0.13.csv; Ron x W = 0.71 kOhm um at VGS = 1.2 V, VDS = 0 (probe).
.subckt pp_bank_unit P N G BIAS VSS params: wc=5.2u ws=24u ngs=8
* MIMs: wc x wc at 1.5 fF/um2 a side; in series through the switch. The first terminal is the
* top plate: P and N both on top plates so that they load alike, the bottom plates' parasitic on
* the switch nodes A and B (doc/notes/bank-plates.md).
XCA P A cap_cmim w={wc} l={wc}
XCB N B cap_cmim w={wc} l={wc}
* Switch: W sets Ron = 0.71 k/W; the banks choose W so that the unit's Q = 1/(w Ron C/2) >= 25.
XS A G B VSS sg13_lv_nmos w={ws} l=0.13u ng={ngs}
* Bias resistors: 20 kOhm (rppd, 76 sq) load the tank by far less than 1%; they hold the
* switch nodes at BIAS so that an off switch sees at most VDD/2 + its share of the swing.
XRA A BIAS VSS rppd w=0.5u l=38u
XRB B BIAS VSS rppd w=0.5u l=38u
.ends pp_bank_unit
