* drivers: the sources of every pin in the benches, each through a real source impedance (K10).
* Included by benches/osc.sp and benches/tune.sp, and so by the decks that make osc, mode, band
* and isf build from them, after `.param code vt` and the band table; it reads {vdd}, {iref},
* {code}, {vt}, {rcode} and {en0} (0: EN rises at 0.2 ns; {vdd}: EN high from the start, for
* the .noise decks of isf).
*   VT    the output of a PLL's loop filter: its last pole, R3 = 2 kOhm in series from the
*         filter and C3 = 2 pF at the pin (40 MHz, above a loop bandwidth of a few MHz). At 2f
*         VT's impedance is C3's, 4 ohm at 20 GHz, where the two cores' varactor channels meet.
*         R3 is noiseless (noisy=0): its noise is the PLL's budget, not the oscillator's, whose
*         phase noise isf estimates with VT held by the loop.
*   EN, B2..B0, R1..R0  each from a static CMOS driver, a 2/4 um sg13_lv inverter: 1.2 kOhm
*         (tables/inverter_delay.csv: 11.9 ps more delay for 15 fF more load, / 0.69), and a
*         50 ps edge. EN rises from 0.2 ns (bench contract); the codes are static.
*   IREF  100 uA from a current source at VDD (a mirror's output: a high impedance).
.param en0=0
Vdd vdd 0 {vdd}
Iref vdd iref {iref}
Ven en_d 0 pwl(0 {en0} 0.2n {en0} 0.25n {vdd})
Ren en_d en 1.2k
Vvt vt_d 0 {vt}
Rvt vt_d vt 2k noisy=0
Cvt vt 0 2p
Vb0 b0_d 0 {vdd*(code-2*floor(code/2))}
Rb0 b0_d b0 1.2k
Vb1 b1_d 0 {vdd*(floor(code/2)-2*floor(code/4))}
Rb1 b1_d b1 1.2k
Vb2 b2_d 0 {vdd*floor(code/4)}
Rb2 b2_d b2 1.2k
Vr0 r0_d 0 {vdd*(rcode-2*floor(rcode/2))}
Rr0 r0_d r0 1.2k
Vr1 r1_d 0 {vdd*floor(rcode/2)}
Rr1 r1_d r1 1.2k
