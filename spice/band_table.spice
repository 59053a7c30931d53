* band_table: the resonator code R1..R0 for each core code B2..B0, as a .param of the benches.
* Chosen from the band sweep at tt (make band, docs/band_sweep.csv, 2026-12-21): for each core
* code the resonator code that keeps lock, swing and rejection at both VT ends with the most
* swing. Codes 5 to 7 at VT = 0.1 V locked with no resonator code (signoff/pending); for them the
* code that held at VT = 0.98 V with the most margin towards VT = 0.1 V is kept.
*   B     0  1  2  3  4  5  6  7
*   R     0  0  0  1  2  2  2  2
.param rcode={code < 3 ? 0 : (code < 4 ? 1 : 2)}
