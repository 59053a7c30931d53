* pp_bank2: the 2-bit switched MIM bank of the 20 GHz resonator between X and Y.
* Ports: X Y R0 R1 VDD VSS
*   X, Y    the cores' common-source nodes (2f resonator)
*   R0, R1  resonator code bits, static CMOS (VDD = on = lower resonance)
* The same units, bias scheme and mid level as pp_bank3; sizing tables/nmos_L0.13.csv.
.subckt pp_bank2 X Y R0 R1 VDD VSS
* Unit: 11 x 11 um MIMs (180 fF a side), switch 78 um (Ron 9 ohm, unit Q = 24 at 20 GHz).
* One unit is about 140 fF a side on against off: three steps take the X/Y resonance from
* 22 to 17.3 GHz with coil_res (architecture: X/Y budget, doc/notes/tank-budget.md).
XU0 X Y R0 RB0 VSS pp_bank_unit wc=11u ws=78u ngs=26
XU1A X Y R1 RB1 VSS pp_bank_unit wc=11u ws=78u ngs=26
XU1B X Y R1 RB1 VSS pp_bank_unit wc=11u ws=78u ngs=26
* Mid level VM = VDD/2 as in pp_bank3.
XRM1 VDD VM VSS rppd w=0.5u l=114u
XRM2 VM VSS VSS rppd w=0.5u l=114u
XCM VM VSS cap_cmim w=11.5u l=11.5u
XI0N RB0 R0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI0P RB0 R0 VM VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI1N RB1 R1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P RB1 R1 VM VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends pp_bank2
