# localosc-pushpush

localosc-pushpush is a 20 GHz differential local oscillator on IHP SG13G2 (sg13_lv MOS, 1.08 to
1.32 V, -20 to 85 C) for a 60 GHz transceiver, covering 19.0 to 22.0 GHz so that a later
injection-locked tripler spans 57 to 66 GHz. It is a push-push quadrature VCO: two 10 GHz NMOS
cross-coupled LC cores, each with a 3-bit MIM bank and MIM-coupled MOS varactors, whose common
nodes X and Y are forced 180 degrees apart by a coupling pair, so that the cores lock in quadrature
and X - Y carries the 20 GHz second harmonic, filtered by a 2-bit switched resonator and buffered
by two common-source stages. The cores run current-limited: one tail device under the coupling
pair sinks 2 x 2.4 mA, held within about 7 % over the corners by a replica of its stack that
takes the 100 uA bench reference; its bias and the varactor bias are filtered below 1 MHz behind
an enable fast-start. This is transistor-level schematics (with estimated wire loads); the
drawn core, its extraction and the frequency model are later work (signoff/pending).

## Block diagram

```
   VDD--CT coil_tank I                          VDD--CT coil_tank Q
      IP o------------o IN                         QP o------------o QN
         | pp_osc I: pair,|  varactors via MIM        | pp_osc Q      |
         | pp_bank3 I     |  (VT, VB_VAR)             | pp_bank3 Q    |  B2..B0
         +------X---------+                           +------Y--------+
                |  \________ coil_res  ||  pp_bank2 (R1..R0) _______/  |
                |   pp_couple: Mc1 (d=X, gate AC-coupled from Y) and    |
                |   Mc2 (d=Y, gate from X), sources joined at S: across |
                |   X - Y a negative conductance that holds X, Y in     |
                |   antiphase; MT (gate VBT) sinks both cores' current  |
                |   from S, Mc1 and Mc2 its cascodes (gates at VBC)     |
             pp_buf -> OUTP                                    pp_buf -> OUTN
   IREF, EN -> pp_bias -> VBT (MT's replica, 2.5 MOhm / 2 pF, fast-started), VBC,
                          VBB, VB_VAR (4 MOhm / 4 pF, fast-started)
```

## Results

Figures of one circuit: spice/ is the same at every commit from 5f0d691 on (later commits
changed bench settings, the mode bench's deck building and documents), on the schematics with
estimated wire loads, no block drawn yet. All from 2026-12-21, in clean clones beside the project:
tune, osc (nominal and 30 mismatch samples) and band as their run folders printed them in the
CI run (`bash .ci/run`) of 5f0d691, stopped after those benches once its mode bench had failed
(doc/notes/mode-band-table.md); mode, and the same failing tune figures, from the CI run of
c2b7bd8, which ended SIGNOFF FAIL because isf ran out of its 40 min time-out there
(doc/notes/isf-time-out.md); isf from `signoff sim signoff/pushpush.toml isf --corner tt` and
`--corner ss_hot`. Worst figure over the corners the row names; where a run gives no counted
oscillation its bench prints the failing value (NaN, 0, 999 or 90) and the row says why.

| row | limit | worst figure | at | status |
|---|---|---|---|---|
| band_low | <= 19.0 GHz | NaN (tt 18.51, ss_cold 18.18 unlocked, ff_cold 18.85) | ss_hot: no oscillation; ff_hot: not settled | pending |
| band_high | >= 22.0 GHz | NaN (tt 23.44, ss_hot 23.55, ff_hot 23.02) | ss_cold: no oscillation; ff_cold: not settled (1.01%) | pending |
| rejection | >= 25 dB | 0 (failing value; tt 45.0) | ss_cold, ss_hot, ff_cold, ff_hot: a band end not counted | pending |
| rejection_mismatch | >= 25 dB | 50.05 dB | tt, worst of 30 samples | met |
| rejection_stretch | >= 35 dB (stretch) | 0 (tt 45.0) | as rejection | printed, gates nothing |
| quadrature | <= 3 deg | 2.12 deg | tt, worst of 30 samples | met |
| swing | >= 150 mV | 0 (failing value; tt 377 mV) | as rejection | pending |
| startup | <= 10 ns | 999 (failing value) | ss_cold: no oscillation | pending |
| power | <= 20 mW | 16.44 mW (samples 15.35 to 17.20) | tt | met |
| phase_noise | <= -92 dBc/Hz | -99.9 dBc/Hz (tt -102.4), estimate | ss_hot | met |
| phase_noise_stretch | <= -100 dBc/Hz (stretch) | -99.9 dBc/Hz | ss_hot | printed, gates nothing |
| code_overlap | >= 2 % | not built | the model | pending |
| model_error | <= 1 % | not built | the model | pending |
| vstress (own, R5) | <= 1.5 V | 2.57 V (tt 2.13) | ff_hot | pending |
| mode_lock (own, R1) | <= 3 deg | 90 (failing value: one core quenched in every start; tt 0.10) | ss_cold | pending |
| band_table_swing (own) | >= 150 mV | 210.4 mV | tt | met |
| band_table_rejection (own) | >= 25 dB | 45.0 dB | tt | met |
| band_table_quadrature (own) | <= 3 deg | 0.21 deg | tt | met |

Simulation times (R6): osc (31 runs) and tune (five corners) took 31 min of the CI run on 8
cores, one thread a run; isf takes 36 min at tt and 40 min at ss_hot alone with 3 ngspice
workers (85.7 and 95.8 CPU-min); mode 11 min at tt alone (32 CPU-min; 400 to 520 s a start at
ss_cold); the band check 16 runs at tt. CI prints each bench's times from its run folders
(`python3 -m pushpush.runtimes`) after `signoff run`.

Only `signoff`'s last line decides: SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is on signoff/pending, which CI prints.

## On a fresh machine

```
python3 -m pip install -r requirements.txt && make osc      # sets up and runs make osc on the defaults
bash .ci/run                                                 # the tests: pytest, then signoff run
```

The test command that CI runs is `make test`: the pytest cases, `signoff run
signoff/pushpush.toml`, then signoff/pending.

## Make targets

| target | what it does |
|---|---|
| `make tables` | gm/ID, fT, gm/gds and current-density tables of sg13_lv_nmos and _pmos at tt, and an inverter delay table, into tables/ (every size in spice/ cites a row) |
| `make osc CORNER=tt VDD=1.2 T=27 CODE=3 VT=0.54` | a transient of the whole oscillator from EN; prints frequency, 10 GHz rejection, swing, quadrature error and start-up time. Any corner of signoff/pushpush.toml, any VDD, T, CODE 0 to 7, VT 0 to 1.32 V; bad arguments give a one-line error and exit 2 |
| `make isf CORNER=tt` | the phase-noise estimate: impulse sensitivity per tank node, .noise densities, pushing and bias sensitivities |
| `make mode CORNER=tt` | the mode bench: five seeded starts and an in-phase start, the phase each settles to |
| `make band CORNER=tt` | the band sweep: every core code at both VT ends against every resonator code, into doc/band_sweep.csv |
| `make test` | the pytest cases, then `signoff run signoff/pushpush.toml`, then signoff/pending |
| `make layout`, `make extract`, `make model`, `make sweep`, `make datasheet` | not built yet (signoff/pending); they exit 2 |

## Pins

| pin | what it is |
|---|---|
| VDD, VSS | 1.08 to 1.32 V supply, ground |
| EN | enable, static CMOS; low: every current off, IREF shunted to VSS |
| IREF | 100 uA from a source at VDD |
| VT | tuning voltage, 0.1 to 0.98 V (higher VT: higher frequency) |
| B2..B0 | core code, static CMOS, shared by both cores (7: lowest band) |
| R1..R0 | resonator code, static CMOS, from the band table |
| OUTP, OUTN | 20 GHz differential output, DC near VDD - 0.3 V, to be AC-coupled; 20 fF a side in the benches |

## Band table

The resonator code follows the core code (spice/band_table.spice, included by the benches),
chosen from the band sweep at tt (`make band`, doc/band_sweep.csv, 2026-12-21, commit of the
final circuit): for each core code the resonator code that keeps lock, swing and rejection at
both VT ends. Output frequency at tt from the same sweep, with the table's resonator code:

| B2..B0 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| R1..R0 | 0 | 0 | 0 | 1 | 1 | 1 | 2 | 2 |
| f at VT = 0.1 V (GHz) | 21.77 | 21.41 | 21.07 | 20.13 | 19.82 | 19.53 | 18.79 | 18.51 |
| f at VT = 0.98 V (GHz) | 23.44 | 22.94 | 22.49 | 21.60 | 21.17 | 20.79 | 20.22 | 19.82 |

The I/Q sequence (Q leading or lagging I by 90 degrees) is set by the start and differs from run
to run; the 20 GHz output at X - Y is the same for both.

## Tools the project needs

- ngspice (45 here) with the OSDI models of IHP SG13G2 under $PDK_ROOT/ihp-sg13g2 (PSP 103, r3_cmc).
- Python 3.11 with numpy, scipy, matplotlib, gdstk and pytest (requirements.txt).
- `signoff`, the project's sign-off (`signoff help`): it runs every bench at every corner of the
  specification and judges the rows. Its last line is the verdict, and only SIGNOFF PASS is
  signed off.
- make, bash.
