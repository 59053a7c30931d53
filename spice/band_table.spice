* band_table: the resonator code R1..R0 for each core code B2..B0, as a .param of the benches.
* Chosen from the band sweep at tt (make band, doc/band_sweep.csv, 2026-12-21): for each core
* code, of the resonator codes that keep lock, swing and rejection at both VT ends, the one with
* the most swing at the worse end, or its neighbour where that one sits next to a code that
* fails (B = 3: R = 0 holds, but fails at B = 4).
*   B     0  1  2  3  4  5  6  7
*   R     0  0  0  1  1  1  2  2
.param rcode={code < 3 ? 0 : (code < 6 ? 1 : 2)}
