"""Post scripts of the deck benches: python3 -m pushpush.post BENCH, run by signoff after each
run of benches/BENCH.sp, read the raw files the deck wrote in $SIGNOFF_DIR and print figures.
"""
import math
import os
import sys

import numpy as np

from pushpush import measure

TSTOP = 20e-9
T_EN = 0.2e-9  # EN rising (the benches' Ven)

# Design value of each core's current: half of pp_couple's MT, held by its replica in pp_bias
# (spice/pp_couple.spice, spice/pp_bias.spice).
CORE_CURRENT_A = 2.4e-3


def read(run, name):
    return measure.rename_dut(measure.read_raw(os.path.join(run, name + ".raw"), tag=name, tstop=TSTOP))


def vector(raw, name):
    """A saved vector of the run; ngspice drops a .save it cannot resolve without an error, so a
    vector that is not there raises RawError (the bench then prints no figures)."""
    if name not in raw:
        raise measure.RawError(f"the run lacks {name}")
    return raw[name]


def osc(run, vdd):
    """The osc bench's figures; its run may stop once settled (benches/osc.sp, review K7)."""
    raw, stop = measure.read_osc_run(os.path.join(run, "osc.raw"), "osc", TSTOP)
    measure.print_figures(measure.osc_figures(raw, vdd, stop))


# The tune points: name, core code, VT (benches/tune.sp). The resonator code is the band table's
# (spice/band_table.spice): the stress reads every bit level from the run's own v(b0)..v(r1).
TUNE = [("lo", 7, 0.1), ("mid", 3, 0.54), ("hi", 0, 0.98)]
UNITS3 = ["xu0", "xu1a", "xu1b", "xu2a", "xu2b", "xu2c", "xu2d"]
UNITS2 = ["xu0", "xu1a", "xu1b"]


def devices():
    """The tank-side sg13_lv devices whose nodes swing, as (instance, drain, gate, source), each
    terminal the name of a saved vector (after rename_dut) or '0' (VSS); bulk is VSS for all.

    A varactor's source and drain are its channel, v(vt). A bank switch's gate is its bit's
    level (B0..B2 for pp_bank3, R0, R1 for pp_bank2), its drain and source the unit's A and B.
    Static devices (bias, bank inverters, mid-level dividers) see at most VDD and are not listed.
    """
    dev = []
    for c, (p, n, s) in (("i", ("ip", "in", "x")), ("q", ("qp", "qn", "y"))):
        dev += [(f"xcore.xo{c}_xm1", f"v({p})", f"v({n})", f"v({s})"),
                (f"xcore.xo{c}_xm2", f"v({n})", f"v({p})", f"v({s})")]
    for c in "iq":
        for g in ("gp", "gn"):
            dev.append((f"xcore.xo{c}_xv{g[1]} (varactor)", "v(vt)", f"v(xcore.xo{c}_{g})",
                        "v(vt)"))
    for bank, units, bits in (("xbi", UNITS3, "b"), ("xbq", UNITS3, "b"), ("xbr", UNITS2, "r")):
        for u in units:
            dev.append((f"xcore.{bank}_{u}_xs", f"v(xcore.{bank}_{u}_a)", f"v({bits}{u[2]})",
                        f"v(xcore.{bank}_{u}_b)"))
    dev += [("xcore.xc_xmc1", "v(x)", "v(xcore.xc_g1)", "v(xcore.xc_s)"),
            ("xcore.xc_xmc2", "v(y)", "v(xcore.xc_g2)", "v(xcore.xc_s)"),
            ("xcore.xc_xmt", "v(xcore.xc_s)", "v(vbt)", "0"),
            ("xcore.xbufp_xmb", "v(outp)", "v(xcore.xbufp_g)", "0"),
            ("xcore.xbufn_xmb", "v(outn)", "v(xcore.xbufn_g)", "0")]
    return dev


def stress(raw):
    """vstress_max_v (gate oxide: measure.gate_stress) and vds_max_v (drain to source, varactors
    having none) over devices() from EN on, each as (volts, what set it)."""
    t = raw["time"]
    wave = lambda name: np.zeros_like(t) if name == "0" else vector(raw, name)
    node = lambda name: name[2:-1] if name != "0" else "VSS"
    gate, ds = (-math.inf, ""), (-math.inf, "")
    for name, d, g, s in devices():
        vd, vg, vs = wave(d), wave(g), wave(s)
        volts, pair, when = measure.gate_stress(t, vg, vd, vs, 0.0, T_EN)
        varactor = d == s
        if varactor and pair != "gate-bulk":
            pair = "gate-channel"
        far = {"gate-source": node(s), "gate-drain": node(d), "gate-channel": "VT",
               "gate-bulk": "VSS"}[pair]
        if volts > gate[0]:
            gate = (volts, f"{name} {pair} (g={node(g)}, {far}) at {when * 1e9:.4g} ns")
        if not varactor:
            volts, when = measure.drain_source_v(t, vd, vs, T_EN)
            if volts > ds[0]:
                ds = (volts, f"{name} drain-source (d={node(d)}, s={node(s)}) at {when * 1e9:.4g} ns")
    return gate, ds


def tail(raw):
    """tail_err_pct: |I / CORE_CURRENT_A - 1| x 100 of the core further from the design value,
    each core's I from its tank coil over the last 2 ns (measure.core_current_a), and why.
    The coil currents keep their ngspice names (rename_dut leaves 'i(l.xdut.' as it is)."""
    t = raw["time"]
    amps = {core: measure.core_current_a(t, vector(raw, f"i(l.xdut.xl{core}.l1)"),
                                         vector(raw, f"i(l.xdut.xl{core}.l2)"))
            for core in "iq"}
    err = {core: off_pct(i, CORE_CURRENT_A) for core, i in amps.items()}
    core = max(err, key=lambda c: err[c] if not math.isnan(err[c]) else math.inf)
    text = (f"core {core.upper()} (I {amps['i'] * 1e3:.4g} mA, Q {amps['q'] * 1e3:.4g} mA "
            f"against {CORE_CURRENT_A * 1e3:.4g} mA, from coil xl{core}'s l1, l2 over the last 2 ns)")
    return err[core], text


def bias(raw, vdd):
    """bias_err_pct: at FS end (the first instant after 1 ns at which v(xbias.fs) falls below
    VDD/2) the larger of |VBT/VB0 - 1| and |VB_VAR/VV0 - 1| in %, each filtered bias against its
    source before the filter; 100 if FS does not end within the run. vbt_4ns_pct: |VBT 4 ns
    after EN / VBT's mean over the last 2 ns - 1| in %. Returns both, each with why."""
    t = raw["time"]
    vbt, vb0 = vector(raw, "v(vbt)"), vector(raw, "v(xbias.vb0)")
    vbv, vv0 = vector(raw, "v(vb_var)"), vector(raw, "v(xbias.vv0)")
    fs = vector(raw, "v(xbias.fs)")
    at = lambda v, when: float(np.interp(when, t, v))

    t_fs = measure.falling_edge(t, fs, vdd / 2, 1e-9)
    if t_fs is None:
        err = (100.0, f"failing value: FS does not fall below VDD/2 = {vdd / 2:.4g} V after 1 ns "
                      f"within the run (FS {fs[-1]:.4g} V at {t[-1] * 1e9:.4g} ns)")
    else:
        e = {"VBT": off_pct(at(vbt, t_fs), at(vb0, t_fs)),
             "VB_VAR": off_pct(at(vbv, t_fs), at(vv0, t_fs))}
        name = max(e, key=lambda k: e[k] if not math.isnan(e[k]) else math.inf)
        err = (e[name], f"{name} at FS end {t_fs * 1e9:.4g} ns (VBT {at(vbt, t_fs):.5g} V "
                        f"against VB0 {at(vb0, t_fs):.5g} V, VB_VAR {at(vbv, t_fs):.5g} V "
                        f"against VV0 {at(vv0, t_fs):.5g} V)")

    t4 = T_EN + 4e-9
    final = measure.time_mean(t, vbt)
    settle = (off_pct(at(vbt, t4), final),
              f"VBT {at(vbt, t4):.5g} V at {t4 * 1e9:.4g} ns against {final:.5g} V, its mean "
              f"over the last 2 ns")
    return err, settle


def off_pct(value, reference):
    """|value / reference - 1| in %; inf where the reference is zero."""
    return 100 * abs(value / reference - 1) if reference != 0 else math.inf


def worst(values):
    """The largest of values, NaN if any is NaN (Python's max would pass over a NaN)."""
    values = list(values)
    return math.nan if any(math.isnan(v) for v in values) else max(values)


# The tune bench's own figures, each (value, why) per point, and where the worst is the largest.
OWN = ["vstress_max_v", "vds_max_v", "tail_err_pct", "bias_err_pct", "vbt_4ns_pct"]


def tune(run, vdd):
    figs, why = {}, {}
    for name, code, vt in TUNE:
        raw = read(run, f"tune_{name}")
        d = measure.osc_figures(raw, vdd, TSTOP)
        own = dict(zip(("vstress_max_v", "vds_max_v"), stress(raw)))
        own["tail_err_pct"] = tail(raw)
        own["bias_err_pct"], own["vbt_4ns_pct"] = bias(raw, vdd)
        d.update({k: v for k, (v, _) in own.items()})
        figs[name], why[name] = d, {k: text for k, (_, text) in own.items()}
    # Every run is measured before anything is printed: a missing vector prints no figures.
    for name, code, vt in TUNE:
        d = figs[name]
        print(f"* tune_{name} (B={code}, VT={vt}): f {d['f_ghz']:.4g} GHz, rej {d['rej_db']:.4g} dB, "
              f"swing {d['swing_mv']:.4g} mV, startup {d['startup_ns']:.4g} ns, "
              f"quad {d['quad_deg']:.4g} deg, {d['reason']}")
        for key in OWN:
            print(f"* tune_{name} {key} {d[key]:.4g}: {why[name][key]}")
    worst_figs = {
        "f_lo_ghz": figs["lo"]["f_ghz"],
        "f_hi_ghz": figs["hi"]["f_ghz"],
        "rej_db": min(d["rej_db"] for d in figs.values()),
        "swing_mv": min(d["swing_mv"] for d in figs.values()),
        "startup_ns": max(d["startup_ns"] for d in figs.values()),
        "quad_err_deg": max(d["quad_err_deg"] for d in figs.values()),
    }
    worst_figs.update({key: worst(d[key] for d in figs.values()) for key in OWN})
    # A run that does not count gives its band end no frequency: NaN, which fails the row.
    for name, key in [("lo", "f_lo_ghz"), ("hi", "f_hi_ghz")]:
        if not figs[name]["valid"]:
            worst_figs[key] = math.nan
    measure.print_figures(worst_figs)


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
