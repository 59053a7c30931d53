* coils: lumped coil models, outside the drawn core (Magic extracts no inductance).
* Ports: coil_tank A B CT; coil_res A B
* Each is an ideal L with a series R; with R fixed, Q rises with f (Q = w L / R), as the
* specification's Q of 15.7 at 10.25 GHz (tank) and 7.9 at 20.5 GHz (resonator) is stated.
* The two tank halves are uncoupled (k = 0): the differential L is their sum.

* coil_tank: 1.00 nH differential. Chosen from the tank budget (doc/notes/tank-budget.md):
* an AC of pp_core at tt gives 0.33 pF a side at code 0, VT = 0.98 V and 0.65 pF at code 7,
* VT = 0.1 V (leads included): 1.00 nH centres that 1.40 span on 20.5 GHz (17.3 to 24.2 GHz).
* R = w L / Q = 2 pi 10.25 GHz 1.00 nH / 15.7 = 4.10 ohm in all, 2.05 ohm a half.
.subckt coil_tank A B CT
L1 A n1 0.5n
R1 n1 CT 2.05
L2 CT n2 0.5n
R2 n2 B 2.05
.ends coil_tank

* coil_res: 150 pH differential. From the X/Y budget (doc/notes/tank-budget.md): an AC of X - Y
* with the coupling pair of 168 um and its 1.94 pF caps puts the resonance of R = 0 near 22 GHz
* and of R = 3 near 18.5 GHz with 150 pH, at or below each code's 2f, where the lock holds (band
* table, README). R = 2 pi 20.5 GHz 150 pH / 7.9 = 2.45 ohm.
.subckt coil_res A B
L1 A n1 0.15n
R1 n1 B 2.45
.ends coil_res
