# Review table

Findings of the design review of the plan (R1 to R12) and of its second review (S1, S2), each with
the test or run that shows it handled and its latest result. Results name their run; "signoff run"
is `signoff run signoff/pushpush.toml` as CI runs it, its figures in the README's results table.

| finding | what shows it handled | latest result |
|---|---|---|
| R1 coupling sign selects in-phase locking | the mode bench (`mode`, rows mode_lock at tt and ss_cold): five seeded starts and one in-phase start; osc's validity gate fails an unlocked run | the baseline (own-drain gates) locked in phase in the transistors (doc/notes/coupling-sign.md); the cross-driven pair locks in quadrature: see the results table |
| R2 start-up budget and corner | tune prints startup_ns, worst of both band ends and mid band, at ss_cold (row startup); pp_bias's EN fast-start | results table, row startup |
| R3 code overlap at the fast corners | model's overlap_min_pct | not built yet: the model (signoff/pending) |
| R4 bias noise at 1 MHz reaches the tails | pp_bias: VBT through 1 MOhm / 5 pF (32 kHz) behind the fast-start; isf prints each source's share and the pushing it measured | isf (`signoff sim signoff/pushpush.toml isf`, 2026-12-21): share_vbt -118.9 dBc/Hz at tt and -114.9 at ss_hot, pushing -55.7 and -88.7 MHz/mA; totals -102.4 and -99.9 dBc/Hz (row phase_noise); the leading shares are the varactor bias path's (doc/notes/lowf-noise-budget.md) |
| R5 thin-oxide stress above VDD | tune prints vstress_max_v (own row vstress, every corner); MIM-coupled varactors, bank off-switch nodes at VDD/2 | results table, row vstress |
| R6 simulation plan against CI | the signoff run's bench times, printed by CI and tabled in the README | README, simulation times |
| R7 runs that never start, still grow or never lock | measure.validity and the failing values; pytest cases of a flat run, a ramp and a beat | tests/test_measure.py passes |
| R8 resonator coil too large for X/Y | L_res from the AC of X - Y (doc/notes/tank-budget.md); tune's rejection and swing at B = 0, VT = 0.98 V at every corner | results table, rows rejection and swing |
| R9 resolution of the impulse method | isf: phase from fits of many zero crossings, two impulse sizes (isf_linearity), a run without impulses (isf_drift_rad); pytest case of the phase-step reader | tests/test_measure.py passes; isf at tt and ss_hot (same runs as R4): isf_linearity 1.005 and 0.987, isf_drift_rad 0.84 and 0.25 mrad against pulse steps of 2.1 and 2.6 mrad rms |
| R10 model misses capacitance by construction | model fit from the admittance of pp_core with the leads | not built yet: the model (signoff/pending) |
| R11 failed or truncated runs read as complete | measure.read_raw checks stop time, plot name, run tag, point count and NaN; one raw file a point, deleted before its run; no KLU; command benches exit non-zero | tests/test_measure.py passes (truncated file, early end, wrong tag, wrong plot) |
| R12 identical noise at every tank node | one trrandom stream a node from signoff's seed (tune, osc); the mode bench's own seeded PWL streams | the mode bench's six starts |
| S1 the estimate left out VB_VAR's noise (held) | isf measures the frequency step for a VB_VAR step and for one varactor gate's bias and adds the .noise density of VB_VAR and of the four gate resistors at 1 MHz with those weights | `signoff sim signoff/pushpush.toml isf --corner tt`, 2026-12-21: K_vbvar -1.94 GHz/V, K_gate -0.46 GHz/V a gate; share_vbvar -107.4 and share_gates -105.5 dBc/Hz, the two largest shares, in a total of -102.4 dBc/Hz (row phase_noise, -92) |
| S2 swing and rejection never checked where R fits B badly (held in part) | the band sweep (`make band`, doc/band_sweep.csv) runs every core code at both VT ends against every resonator code and chose the band table; the band bench (own rows band_table_swing, band_table_rejection, band_table_quadrature) runs every core code at both VT ends with the table at tt | the sweep at tt (2026-12-21): a badly fitting R does fail (B = 0, VT 0.98 V, R = 3: 82 mV and 46 degrees; B = 4, VT 0.1 V, R = 0: no lock), while the case's own point B = 1, VT 0.1 V, R = 0 gives 564 mV, 48 dB; with the table all sixteen points are valid: smallest swing 211.9 mV (B = 6, VT 0.98 V), smallest rejection 45.0 dB, largest quadrature error 0.22 degrees |
