"""run_osc: make osc. A transient of the whole oscillator from enable, at any corner, supply,
temperature, core code and tuning voltage.

python3 -m pushpush.run_osc CORNER VDD T CODE VT
    CORNER  a corner of signoff/pushpush.limits.toml (its process, res/cap/hbt and iref)
    VDD     supply in V, T temperature in C (they replace the corner's own)
    CODE    core bank code, an integer 0 to 7 (7 = lowest band); the resonator code follows
            it by the band table (spice/band_table.spice, included by the deck)
    VT      tuning voltage, 0 to 1.32 V

The deck is benches/osc.sp itself (sim.osc_deck): its title line gives way to a title,
sim.header (models, options, .temp, vdd, iref) and the leaf blocks, so that its own includes of
the upper levels resolve from the project root (sim.workdir's .spiceinit); `.param code=CODE
vt=VT` follows its own lines (ngspice keeps the last definition). It runs in build/osc/; osc.raw is read
with its tag and stop time and measured as the osc bench measures it (measure.osc_figures):
frequency, 10 GHz rejection, swing, quadrature error, start-up time, power, and whether the run
counts (R7), with the reason. Bad arguments: one line on stderr, exit 2, nothing simulated.
A failed or missing simulation: exit 1.
"""
import math
import os
import re
import sys
import time

from pushpush import measure, sim

DECK = os.path.join(sim.ROOT, "benches", "osc.sp")
TSTOP = 20e-9
VT_MAX = 1.32  # the highest supply of the corners: VT is a pin voltage within it
STEP_PS = 2.0  # the deck's own time step (doc/notes/time-step.md)

USAGE = "usage: python3 -m pushpush.run_osc CORNER VDD T CODE VT [STEP_PS]"


class ArgError(ValueError):
    pass


def number(text, what):
    try:
        x = float(text)
    except ValueError:
        raise ArgError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(x):
        raise ArgError(f"{what} '{text}' is not a finite number")
    return x


def parse(argv):
    """(corner, vdd, temp, code, vt, step_ps) from the five or six arguments; ArgError says what
    is wrong."""
    if len(argv) not in (5, 6):
        raise ArgError(f"{USAGE} (got {len(argv)} arguments)")
    corner, vdd, temp, code, vt = argv[:5]
    step = number(argv[5], "STEP_PS") if len(argv) == 6 else STEP_PS
    if not 0.25 <= step <= 4:
        raise ArgError(f"STEP_PS {step:g} is outside 0.25 to 4 ps")
    known = sim.corners()
    if corner not in known:
        raise ArgError(f"unknown corner '{corner}' (corners: {', '.join(known)})")
    vdd = number(vdd, "VDD")
    temp = number(temp, "T")
    if not re.fullmatch(r"[+-]?\d+", code.strip()) or not 0 <= int(code) <= 7:
        raise ArgError(f"CODE '{code}' is not an integer 0 to 7")
    vt = number(vt, "VT")
    if not 0 <= vt <= VT_MAX:
        raise ArgError(f"VT {vt:g} V is outside 0 to {VT_MAX} V")
    return corner, vdd, temp, int(code), vt, step


def osc_deck(corner, vdd, temp, code, vt, step=STEP_PS):
    """benches/osc.sp at this corner, supply and temperature, with CODE and VT (sim.osc_deck);
    a STEP other than the deck's 2 ps replaces the transient's step and largest step (the tank
    noise, benches/start_noise.spice, has its own 20 ps points)."""
    head = sim.header(corner, vdd, temp) + sim.leaf_includes()
    title = (f"osc: whole oscillator from EN, corner {corner}, VDD {vdd:g} V, T {temp:g} C, "
             f"code {code}, VT {vt:g} V")
    deck = sim.osc_deck(head, code, vt, title=title)
    if step != STEP_PS:
        tran = "tran 2p 20n 0 2p"
        if tran not in deck:
            raise ArgError(f"benches/osc.sp has no '{tran}' line to change the step of")
        deck = deck.replace(tran, f"tran {step:g}p 20n 0 {step:g}p")
    return deck


def main(argv=None):
    try:
        corner, vdd, temp, code, vt, step = parse(sys.argv[1:] if argv is None else argv)
    except ArgError as e:
        print(f"run_osc: {e}", file=sys.stderr)
        return 2
    work = sim.workdir("osc" if step == STEP_PS else f"osc_c{code}_vt{vt:g}_{step:g}ps")
    raw_path = os.path.join(work, "osc.raw")
    if os.path.exists(raw_path):
        os.remove(raw_path)
    try:
        sim.require_extracted()
        deck = osc_deck(corner, vdd, temp, code, vt, step)
    except (ArgError, sim.SimError) as e:
        print(f"run_osc: {e}", file=sys.stderr)
        return 2
    start = time.time()
    try:
        sim.run_deck(deck, work, "osc")
        raw, stop = measure.read_osc_run(raw_path, "osc", TSTOP)
        d = measure.osc_figures(raw, vdd, stop)
    except (sim.SimError, measure.RawError, OSError) as e:
        print(f"* osc: no figures: {e}")
        return 1
    print(f"* osc: corner {corner}, VDD {vdd:g} V, T {temp:g} C, code {code} "
          f"(resonator code from spice/band_table.spice), VT {vt:g} V, step {step:g} ps; "
          f"{time.time() - start:.0f} s; "
          + (f"stopped once settled at {stop * 1e9:.4g} ns" if stop < TSTOP else "ran to 20 ns"))
    measure.print_figures(d)
    return 0


if __name__ == "__main__":
    sys.exit(main())
