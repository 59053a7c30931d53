* band_table: the resonator code R1..R0 for each core code B2..B0, as a .param of the benches.
* Chosen from the band sweep at tt (make band, docs/band_sweep.csv, 2026-12-21): for each core
* code the resonator code that keeps lock, swing and rejection at both VT ends with the most
* swing at the worse end. Code 7 at VT = 0.1 V held with no resonator code (its output still
* decays at 20 ns, docs/notes/band-low.md); it keeps the code that holds at VT = 0.98 V and came
* closest at 0.1 V.
*   B     0  1  2  3  4  5  6  7
*   R     0  0  0  1  1  2  2  2
.param rcode={code < 3 ? 0 : (code < 5 ? 1 : 2)}
