* band_table: the resonator code R1..R0 for each core code B2..B0, as a .param of the benches.
* Chosen from the band sweep at tt (make band, doc/band_sweep.csv, 2026-12-22, on the shared-tail
* circuit of 6712a40): for each core code, of the resonator codes that keep lock, swing and rejection at
* both VT ends, the one with the most swing at the worse end. R = 0 (the resonance highest,
* near 21 GHz at rest) is that code wherever any code holds: codes 0 to 2 at both ends (253 to
* 290 mV at VT 0.1 V), codes 3 and 4 at VT 0.98 V (159 and 164 mV); every higher resonator code
* gave less swing or no output at every point. Codes 3 to 7 at VT 0.1 V and 5 to 7 at 0.98 V
* hold with none (doc/notes/low-band-lock.md), and take R = 0 too.
*   B     0  1  2  3  4  5  6  7
*   R     0  0  0  0  0  0  0  0
.param rcode=0
