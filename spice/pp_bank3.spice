* pp_bank3: the core's 3-bit switched MIM bank, binary-weighted as 1, 2 and 4 unit cells.
* Ports: P N B0 B1 B2 VDD VSS
*   P, N        tank nodes of one core
*   B0..B2      core code bits, static CMOS (VDD = on = more C = lower frequency)
* Each bit drives its units' switch gates directly and, through one inverter powered from the
* bank's mid level VM, their switch-node bias: VSS when on, VM = VDD/2 when off (R5).
* Sizing: tables/nmos_L0.13.csv, tables/inverter_delay.csv.
.subckt pp_bank3 P N B0 B1 B2 VDD VSS
* Unit: 4.8 x 4.8 um MIMs (35 fF a side); switch 20.8 um (Ron 34 ohm, unit Q = 28 at 10 GHz).
* One unit is the code LSB: about 24 fF a side on against off (off leaves 10 fF of MIM in
* series with the switch's junction and overlap). 5.2 um units put code 7 at VT = 0.1 V at
* 17.7 GHz, below the 18 GHz where the quadrature lock still holds (doc/notes/band-low.md);
* 4.8 um put it near 18.3 GHz. Separate instances, never m (kit notes: one mismatch draw).
XU0 P N B0 BB0 VSS pp_bank_unit wc=4.8u ws=20.8u ngs=8
XU1A P N B1 BB1 VSS pp_bank_unit wc=4.8u ws=20.8u ngs=8
XU1B P N B1 BB1 VSS pp_bank_unit wc=4.8u ws=20.8u ngs=8
XU2A P N B2 BB2 VSS pp_bank_unit wc=4.8u ws=20.8u ngs=8
XU2B P N B2 BB2 VSS pp_bank_unit wc=4.8u ws=20.8u ngs=8
XU2C P N B2 BB2 VSS pp_bank_unit wc=4.8u ws=20.8u ngs=8
XU2D P N B2 BB2 VSS pp_bank_unit wc=4.8u ws=20.8u ngs=8
* Mid level VM = VDD/2: rppd divider, 2 x 60 kOhm (10 uA), decoupled by 0.2 pF.
XRM1 VDD VM VSS rppd w=0.5u l=114u
XRM2 VM VSS VSS rppd w=0.5u l=114u
XCM VM VSS cap_cmim w=11.5u l=11.5u
* Bias inverters: minimum size (tables/inverter_delay.csv, Wn = 0.5 um row); they drive
* only the 20 kOhm bias resistors and are static.
XI0N BB0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI0P BB0 B0 VM VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI1N BB1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P BB1 B1 VM VDD sg13_lv_pmos w=1u l=0.13u ng=1
XI2N BB2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P BB2 B2 VM VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends pp_bank3
