"""Post scripts of the deck benches: python3 -m pushpush.post BENCH, run by signoff after each
run of benches/BENCH.sp, read the raw files the deck wrote in $SIGNOFF_DIR and print figures.
"""
import math
import os
import sys

import numpy as np

from pushpush import measure

TSTOP = 20e-9


def read(run, name):
    return measure.rename_dut(measure.read_raw(os.path.join(run, name + ".raw"), tag=name, tstop=TSTOP))


def osc(run, vdd):
    measure.print_figures(measure.osc_figures(read(run, "osc"), vdd, TSTOP))


# The tune points: name, core code, VT (benches/tune.sp); the resonator code is code >> 1.
TUNE = [("lo", 7, 0.1), ("mid", 3, 0.54), ("hi", 0, 0.98)]
UNITS3 = ["xu0", "xu1a", "xu1b", "xu2a", "xu2b", "xu2c", "xu2d"]
UNITS2 = ["xu0", "xu1a", "xu1b"]


def stress_pairs(raw, code, vt, vdd):
    """Every pair of terminals of the tank-side sg13_lv devices whose waveforms the run saved (R5).

    Pair devices (drain, gate, source, bulk), varactors (gate against channel at VT and bulk),
    bank switches (their two nodes against gate and bulk, the gate being the bit's static level),
    coupling pair and buffer inputs. Static devices (bias, inverters) see at most VDD.
    """
    t = raw["time"]
    const = lambda v: np.full_like(t, v)
    gnd = const(0.0)
    v = lambda n: raw[f"v({n})"]
    pairs = []
    for p, n, s in [("ip", "in", "x"), ("qp", "qn", "y")]:
        pairs += [(v(p), v(n)), (v(p), v(s)), (v(n), v(s)), (v(p), gnd), (v(n), gnd), (v(s), gnd)]
    for core in "iq":
        for g in ("gp", "gn"):
            pairs += [(v(f"xcore.xo{core}.{g}"), const(vt)), (v(f"xcore.xo{core}.{g}"), gnd)]
        for u in UNITS3:
            bit = (code >> int(u[2])) & 1
            a, b = v(f"xcore.xb{core}.{u}.a"), v(f"xcore.xb{core}.{u}.b")
            pairs += [(a, b), (a, const(bit * vdd)), (b, const(bit * vdd)), (a, gnd), (b, gnd)]
    rcode = code >> 1
    for u in UNITS2:
        bit = (rcode >> int(u[2])) & 1
        a, b = v(f"xcore.xbr.{u}.a"), v(f"xcore.xbr.{u}.b")
        pairs += [(a, b), (a, const(bit * vdd)), (b, const(bit * vdd)), (a, gnd), (b, gnd)]
    for d, g, s in [("x", "xcore.xc.g1", "xcore.xc.s1"), ("y", "xcore.xc.g2", "xcore.xc.s2")]:
        pairs += [(v(d), v(g)), (v(d), v(s)), (v(g), v(s))]
    for o, g in [("outp", "xcore.xbufp.g"), ("outn", "xcore.xbufn.g")]:
        pairs += [(raw[f"v({o})"], v(g)), (raw[f"v({o})"], gnd), (v(g), gnd)]
    return pairs


def tune(run, vdd):
    figs = {}
    for name, code, vt in TUNE:
        raw = read(run, f"tune_{name}")
        d = measure.osc_figures(raw, vdd, TSTOP)
        d["vstress_max_v"] = measure.vstress_max_v(raw["time"], stress_pairs(raw, code, vt, vdd))
        figs[name] = d
        print(f"* tune_{name} (B={code}, VT={vt}): f {d['f_ghz']:.4g} GHz, rej {d['rej_db']:.4g} dB, "
              f"swing {d['swing_mv']:.4g} mV, startup {d['startup_ns']:.4g} ns, "
              f"quad {d['quad_deg']:.4g} deg, vstress {d['vstress_max_v']:.4g} V, {d['reason']}")
    worst = {
        "f_lo_ghz": figs["lo"]["f_ghz"],
        "f_hi_ghz": figs["hi"]["f_ghz"],
        "rej_db": min(d["rej_db"] for d in figs.values()),
        "swing_mv": min(d["swing_mv"] for d in figs.values()),
        "startup_ns": max(d["startup_ns"] for d in figs.values()),
        "quad_err_deg": max(d["quad_err_deg"] for d in figs.values()),
        "vstress_max_v": max(d["vstress_max_v"] for d in figs.values()),
    }
    # A run that does not count gives its band end no frequency: NaN, which fails the row.
    for name, key in [("lo", "f_lo_ghz"), ("hi", "f_hi_ghz")]:
        if not figs[name]["valid"]:
            worst[key] = math.nan
    measure.print_figures(worst)


def main(bench):
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        {"osc": osc, "tune": tune}[bench](run, vdd)
    except measure.RawError as e:
        print(f"* {bench}: no figures: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
