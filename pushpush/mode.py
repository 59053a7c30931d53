"""mode: the mode bench (review R1, R12): does the oscillator lock in quadrature from every start?

python3 -m pushpush.mode [--corner tt]     (the flag only outside signoff; inside `signoff sim`
or `signoff run` the corner, header and netlist come from signoff through sim.command_setup)

Six transients of the whole oscillator at mid band, each benches/osc.sp itself (same stimulus,
loads, EN at 0.2 ns, 20 ns, its step) with its tank noise (benches/start_noise.spice, drawn by
ngspice from signoff's seed) replaced by PWL currents written here from fixed numpy seeds, so
that the seeds are this bench's own and not signoff's:
  s1 .. s5   one independent stream a tank node (IP, IN, QP, QN) from seed 1 .. 5, on the grid
             and sigma of benches/start_noise.spice (pushpush.start_noise: every 20 ps to 8 ns);
  inphase    the same 20 ps current kick (its own PWL source) into IP and into QP just after
             EN, so that both cores start with the same differential phase, over seed 1's
             noise scaled down 10x: the cores must leave the in-phase state (R1's failing case
             locks there).
Each raw file is read by measure.read_raw (its own tag, the stop time) and gated by
measure.osc_figures (R7). Printed: quad_deg_s1 .. quad_deg_s5, quad_deg_inphase (signed,
NaN where the run does not count), pull_in_ns_* (EN to the last time the phase is more than
3 degrees from its final value) and quad_err_max_deg, the largest |quad_err_deg| of the six,
90 if any run does not count. Exit 1 on any failed or missing simulation.
"""
import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pushpush import measure, sim, start_noise

DECK = os.path.join(sim.ROOT, "benches", "osc.sp")
TSTOP = 20e-9
T_EN = 0.2e-9
WORKERS = 3                       # ngspice processes at once (one thread each)
SEEDS = [1, 2, 3, 4, 5]
NODES = ["ip", "in", "qp", "qn"]  # tank nodes, one noise stream each (R12)
# In-phase start: 1 mA for 20 ps (20 fC, about 40 mV on a tank side) into IP and QP at 0.3 ns,
# some 1000 times the tank's own noise (kT/C: 90 uV, 9 uV once scaled down 10x).
KICK_A, KICK_T, KICK_W = 1e-3, 0.3e-9, 20e-12
INPHASE_SEED, INPHASE_NOISE = 1, 0.1
KICK_NODES = ("ip", "qp")
TOL_DEG = 3                       # pull-in: phase within this of its final value


def noise_streams(seed, n, sigma):
    """One independent gaussian stream a tank node from `seed`: {node: n values, sigma each}."""
    children = np.random.SeedSequence(seed).spawn(len(NODES))
    return {node: np.random.default_rng(c).normal(0.0, sigma, n) for node, c in zip(NODES, children)}


def kick_source(node):
    """The in-phase kick into xdut.NODE: KICK_A from KICK_T for KICK_W, with 1 ps edges."""
    t0, t1 = KICK_T, KICK_T + KICK_W
    return (f"IKICK{node.upper()} 0 xdut.{node} pwl(0 0 {t0:.6g} 0 {t0 + 1e-12:.6g} {KICK_A:g} "
            f"{t1 - 1e-12:.6g} {KICK_A:g} {t1:.6g} 0)")


def mode_deck(osc_text, head, run, streams, kicks=()):
    """benches/osc.sp as run RUN: its title replaced, HEAD (models, blocks) in place of its own
    includes, mid band stated, its tank noise (the include of benches/start_noise.spice) replaced
    by the PWL streams and the kicks into the nodes KICKS, raw file and tag renamed. Every line it
    replaces must be there once, or the bench fails (osc.sp changed)."""
    lines = osc_text.splitlines()
    out = [f"mode {run}: whole oscillator at mid band from EN, tank noise from this bench's seeds",
           head.rstrip("\n")]
    found = {"noise": 0, "raw": 0, "tag": 0, "param": 0, "table": 0, "drivers": 0}
    for line in lines[1:]:
        word = line.split()[0].upper() if line.split() else ""
        if word == ".INCLUDE":
            block = os.path.splitext(os.path.basename(line.split()[1]))[0]
            if block == "band_table":  # the resonator code from the core code, kept in place
                out.append(f".include {sim.ROOT}/spice/band_table.spice")
                found["table"] += 1
                continue
            if block == "drivers":     # the pins' sources and their impedances, kept in place
                out.append(f".include {sim.ROOT}/benches/drivers.spice")
                found["drivers"] += 1
                continue
            if block == "start_noise":  # the tank noise: this bench's own streams instead,
                # written as start_noise writes its own; its sources run from the node to ground,
                # so each value is negated to put the stream's current into the node
                for node in NODES:
                    out += start_noise.source_lines(f"IN{node.upper()}", node,
                                                    [f"{-x:.5e}" for x in streams[node]])
                out += [kick_source(node) for node in kicks]
                found["noise"] += 1
                continue
            if block not in sim.UPPER:
                raise ValueError(f"{DECK}: unexpected include '{line}'")
            continue  # the head includes the upper levels already
        if "osc.raw" in line:
            line = line.replace("osc.raw", f"{run}.raw")
            found["raw"] += 1
        if "tag=osc" in line:
            line = line.replace("tag=osc", f"tag={run}")
            found["tag"] += 1
        out.append(line)
        if re.match(r"^\.param\s+code=", line, re.I):
            out.append(".param code=3 vt=0.54")  # mid band, B = 3, VT = 0.54 V (last one holds)
            found["param"] += 1
    if found != {"noise": 1, "raw": 2, "tag": 2, "param": 1, "table": 1, "drivers": 1}:
        raise ValueError(f"{DECK}: lines this bench replaces not found as expected: {found}")
    return "\n".join(out) + "\n"


def stimuli():
    """{run: {node: current values}} at the inner points of benches/start_noise.spice's grid
    (start_noise.source_lines puts 0 at both ends): seed s's streams for run mode_sS; for
    mode_inphase seed 1's scaled down INPHASE_NOISE times (its kicks come from mode_deck)."""
    n = round(start_noise.T_END / start_noise.T_NOISE) - 1
    runs = {f"mode_s{s}": noise_streams(s, n, start_noise.ISIG) for s in SEEDS}
    runs["mode_inphase"] = noise_streams(INPHASE_SEED, n, INPHASE_NOISE * start_noise.ISIG)
    return runs


def phase_track(t, vi, vq, f_out_hz, window_ns=0.5, step_ns=0.1):
    """quad_deg over windows of window_ns ending every step_ns from EN + window_ns to the end:
    (window end times, phases in degrees)."""
    ends = np.arange(T_EN + window_ns * 1e-9, t[-1] + 1e-15, step_ns * 1e-9)
    q = []
    for end in ends:
        keep = t <= end
        q.append(measure.quad_deg(t[keep], vi[keep], vq[keep], f_out_hz, window_ns))
    return ends, np.array(q)


def pull_in_ns(ends, q, q_final, tol_deg=TOL_DEG):
    """EN to the end of the last window whose phase is more than tol_deg from q_final, in ns."""
    off = np.abs([measure._wrap_deg(x - q_final) for x in q])
    bad = np.nonzero(~(off <= tol_deg))[0]
    t_lock = ends[bad[-1]] if len(bad) else ends[0]
    return float((t_lock - T_EN) * 1e9)


def simulate(work, run, deck):
    """One run: delete its raw file, run the deck; (seconds, None) or (seconds, why it failed)."""
    raw = os.path.join(work, run + ".raw")
    if os.path.exists(raw):
        os.remove(raw)
    start = time.time()
    try:
        sim.run_deck(deck, work, run)
        return time.time() - start, None
    except Exception as e:  # a run that cannot finish fails, never passes
        return time.time() - start, f"simulation failed: {e}"


def measure_run(work, run, vdd):
    """One run's raw file: (osc_figures, signed quad_deg or NaN where the run does not count,
    pull_in_ns or NaN, phase track, I and Q swing in mV). The track is read at twice core I's
    own frequency where the output does not give one, to show where an invalid run ended."""
    raw, stop = measure.read_osc_run(os.path.join(work, run + ".raw"), run, TSTOP)
    d = measure.osc_figures(raw, vdd, stop)
    q = d["quad_deg"] if d["valid"] else math.nan
    t = raw["time"]
    vi, vq = raw["v(ip)"] - raw["v(in)"], raw["v(qp)"] - raw["v(qn)"]
    f_out = d["f_ghz"] * 1e9 if d["valid"] else 2 * measure.frequency_ghz(t, vi) * 1e9
    track = phase_track(t, vi, vq, f_out) if f_out > 0 else None
    pull = pull_in_ns(*track, q) if d["valid"] else math.nan
    return d, q, pull, track, (measure.swing_mv(t, vi), measure.swing_mv(t, vq))


def parse(argv):
    p = argparse.ArgumentParser(prog="python3 -m pushpush.mode", description=__doc__.splitlines()[0])
    p.add_argument("--corner", default=None, help="a corner of signoff/pushpush.limits.toml (outside signoff)")
    a = p.parse_args(argv)
    inside = bool(os.environ.get("SIGNOFF_HEADER"))
    if inside and a.corner is not None:
        p.error("--corner is for runs outside signoff; inside it the corner is signoff's")
    if not inside and a.corner is not None and a.corner not in sim.corners():
        p.error(f"unknown corner '{a.corner}' (corners: {', '.join(sim.corners())})")
    return a.corner or "tt"


def main(argv=None):
    corner = parse(sys.argv[1:] if argv is None else argv)
    work, head, vdd, corner = sim.command_setup("mode", corner)
    osc_text = sim.bench_text("osc")
    runs = stimuli()
    decks = {run: mode_deck(osc_text, head, run, streams,
                            KICK_NODES if run == "mode_inphase" else ())
             for run, streams in runs.items()}

    start = time.time()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = dict(zip(decks, pool.map(lambda r: simulate(work, r, decks[r]), decks)))
    print(f"* mode: corner {corner}, VDD {vdd:g} V, {len(decks)} runs on {WORKERS} workers "
          f"in {time.time() - start:.0f} s")

    failed, figures, pulls, reasons = False, {}, {}, []
    for run in decks:
        name = run.removeprefix("mode_")
        seconds, error = done[run]
        if error is None:
            try:
                d, q, pull, track, cores = measure_run(work, run, vdd)
            except measure.RawError as e:
                error = f"no figures: {e}"
        if error is not None:
            failed = True
            figures[name], pulls[name] = math.nan, math.nan
            reasons.append(f"{name}: {error}")
            print(f"* {name}: {seconds:.0f} s, {error}")
            continue
        figures[name], pulls[name] = q, pull
        if not d["valid"]:
            reasons.append(f"{name}: {d['reason']}")
        print(f"* {name}: {seconds:.0f} s, valid {int(d['valid'])} ({d['reason']}), f {d['f_ghz']:.5g} GHz, "
              f"swing {d['swing_mv']:.4g} mV, rej {d['rej_db']:.4g} dB, start-up {d['startup_ns']:.4g} ns, "
              f"cores I {cores[0]:.4g} mV, Q {cores[1]:.4g} mV peak differential")
        if track is not None:
            ends, qs = track
            marks = [k for k in range(len(ends)) if abs(ends[k] * 1e9 - round(ends[k] * 1e9)) < 1e-3]
            print("*   phase (ns: deg, 0.5 ns windows): " + " ".join(f"{ends[k] * 1e9:.0f}: {qs[k]:.1f}" for k in marks))

    for name, q in figures.items():
        print(f"quad_deg_{name} = {q:.6g}")
    for name, pull in pulls.items():
        print(f"pull_in_ns_{name} = {pull:.6g}")
    errors = [abs(measure.quad_err_deg(q)) if not math.isnan(q) else math.nan for q in figures.values()]
    if any(math.isnan(e) for e in errors):
        worst = measure.FAILING["quad_err_deg"]
    else:
        worst = max(errors)
    print(f"quad_err_max_deg = {worst:.6g}")
    pull_max = max(pulls.values()) if not any(math.isnan(p) for p in pulls.values()) else 999
    print(f"pull_in_ns_max = {pull_max:.6g}")
    for r in reasons:
        print(f"* reason = {r}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
