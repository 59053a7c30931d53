"""isf_noise: the noise densities of the phase-noise estimate and their sum (parts 2 and 3 of
pushpush/isf.py's docstring, which 'the docstring' and 'the module's docstring' below mean): the
source groups, the netlist's inner nodes, the noise raw files, the sensitivity run's steps and
its reading, the .noise at the frozen points, the white and low-frequency parts, and the figures
they sum to."""
import math
import os
import re

import numpy as np

from pushpush import measure
from pushpush.isf_pulse import core_phase, h_at, window_frequency, window_mean
from pushpush.isf_run import (C_GATE_EST, C_VBVAR_EST, CORE_OF, DI_S, DI_TAIL, DI_VBC, DV_VAR, FM,
                              K_FR, M_ISF, NODE_S, NODES, R_GATE, SENS_START, STEP_CHECK,
                              STEP_READ, STEP_START, IsfError, _t_steps, core_v, dedupe_raw,
                              noise_block, noise_deck, out_v)

GATES = ["xcore.xoi_gp", "xcore.xoi_gn", "xcore.xoq_gp", "xcore.xoq_gn"]
# Inner nodes held through 1 H at the frozen points: the nodes of pp_core's flat netlist (its
# extraction; a block's inner node n of instance XC is xc_n there) that belong to these
# instances (inner_nodes reads them: Mc's gates and sources, the varactor gates).
INNER_BLOCKS = ["xc", "xoi", "xoq"]
NOISE_PLOT = "Noise Spectral Density Curves"


# Source groups: (name, regular expression on the device path, how it is read).
# 'pair'/'mc': full ISF (cyclostationary); 'stat': harmonic weights; LF groups separately.
RF_GROUPS = [
    ("pair", r"xdut\.xcore\.xo[iq]_xm[12]\.", "full_f0"),
    ("couple_rf", r"xdut\.xcore\.xc_xmc[12]\.", "full_2f0"),
    ("couple_rf", r"xdut\.xcore\.xc_", "stat"),
    ("tank", r"xdut\.xl[iq]\.|xdut\.xcore\.xb[iq]_", "stat"),
    ("var_rf", r"xdut\.xcore\.xo[iq]_", "stat"),
    ("res", r"xdut\.xlr\.|xdut\.xcore\.xbr_", "stat"),
    ("buf", r"xdut\.xcore\.xbuf[pn]_", "stat"),
    ("bias_rf", r"xdut\.xbias\.", "stat"),
    ("other_rf", r".", "stat"),
]
# Read on the tail current i(X) + i(Y) of the frozen points, weighted by the pushing: pp_couple's
# devices and VBT's filter resistor, whose noise reaches the cores only as MT's current.
TAIL_GROUPS = [
    ("mc_flicker", r"xdut\.xcore\.xc_xmc[12]\."),
    ("vbt", r"xdut\.xbias\.xrf\."),
    ("tail_other", r"xdut\.xcore\.xc_"),      # every other device of pp_couple: MT and Rb
]
# Read at the DC operating point on K_vbc v(VBC) + K_vbvar v(VB_VAR): every other device of
# pp_bias, whose noise reaches VBC unfiltered (the reference, the mirrors and VBC's own branch).
# VB_VAR's branch is named apart; VBT's filter resistor is read on the tail current above.
BIAS_GROUPS = [
    ("vbt", r"xdut\.xbias\.xrf\."),
    ("vbvar", r"xdut\.xbias\.x(mpv|mv1|mv2|mven|mvu|rf2|tv_n|tv_p)\."),
    ("vbc", r"xdut\.xbias\."),
]
PAIR_DEVICES = {  # device path -> (drain node, source node), for the sign of its ISF
    f"xdut.xcore.xo{c}_xm{k}.": ((p if k == 1 else n), s)
    for c, p, n, s in (("i", "ip", "in", "x"), ("q", "qp", "qn", "y")) for k in (1, 2)}


# ---------------------------------------------------------------------------------------------
# Pure functions (tests/test_isf.py)

def dbc(s_phi):
    """L = 10 log10(S_phi / 2) in dBc/Hz from a one-sided phase density in rad^2/Hz."""
    return 10 * math.log10(s_phi / 2) if s_phi > 0 else -math.inf


def device_totals(names):
    """Split noise vector names 'onoise_DEV' and 'onoise_DEV_GEN' into device totals and
    generators: a name is a generator when another name plus '_' starts it."""
    onoise = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    pool = set(onoise)
    gens, totals = [], []
    for n in onoise:
        base = n.split("#")[0]
        parts = base.split("_")
        is_gen = any("_".join(parts[:j]) in pool for j in range(1, len(parts)))
        (gens if is_gen else totals).append(n)
    return totals, gens


def group_of(name, groups):
    """The first group whose pattern is found in the vector's device path, or None."""
    for g in groups:
        if re.search(g[1], name):
            return g
    return None


def subckt_inner_nodes(text, name):
    """Nodes of subcircuit NAME in netlist TEXT that are not its ports or ground, lower case,
    sorted: the nodes of its device lines (X: all but the last name before the first
    'key=value'; M: four; any other device: two)."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.I | re.S)
    if not m:
        raise IsfError(f"no subcircuit {name} in the netlist")
    ports = {p.lower() for p in m.group(1).split() if "=" not in p}
    nodes = set()
    for line in m.group(2).splitlines():
        tok = line.split("$")[0].split(";")[0].split()
        if not tok or tok[0][0] in "*.":
            continue
        args = []
        for t in tok[1:]:
            if "=" in t:
                break
            args.append(t.lower())
        kind = tok[0][0].lower()
        nodes.update(args[:-1] if kind == "x" else args[:4] if kind == "m" else args[:2])
    return sorted(nodes - ports - {"0", "gnd"})


def inner_nodes(netlist):
    """The frozen points' inner nodes (INNER_BLOCKS' nodes in pp_core's flat netlist) as paths
    under xdut; the varactor gates GATES among them."""
    inner = [f"xcore.{n}" for n in subckt_inner_nodes(netlist, "pp_core")
             if n.split("_", 1)[0] in INNER_BLOCKS]
    missing = [g for g in GATES if g not in inner]
    if missing:
        raise IsfError(f"the varactor gates {missing} are not inner nodes of pp_osc")
    return inner


# ---------------------------------------------------------------------------------------------
# Raw files

def read_noise(path, tag, freqs):
    """A noise raw file of run tag `tag` at the frequencies freqs (Hz): {name: array}."""
    raw = measure.read_raw(dedupe_raw(path), tag=tag, plot=NOISE_PLOT)
    f = raw.get("frequency")
    if f is None or len(f) != len(freqs) or not np.allclose(f, freqs, rtol=1e-9):
        raise measure.RawError(f"{path}: frequencies {f} are not the expected {freqs}")
    return raw


def _noise(work, name, freqs, index=0):
    """{onoise vector: density^2} at freqs[index] of the noise raw file NAME."""
    raw = read_noise(os.path.join(work, name + ".raw"), name, freqs)
    return {k: float(v[index]) ** 2 for k, v in raw.items() if k.startswith("onoise_")}


def _leaf_generators(values):
    """Generators, and device totals without generators, of a noise raw file's values."""
    totals, gens = device_totals(list(values))
    with_gens = {g.split("#")[0].rsplit("_", 1)[0] for g in gens}
    return gens + [t for t in totals if t not in with_gens]


# ---------------------------------------------------------------------------------------------
# The sensitivity run, the frozen points and the sum

def step_extra(what):
    """The sources of one settled-sensitivity run (WHAT: 'push' or 'vbc'): at STEP_START, DI_S drawn
    at S or DI_VBC into VBC, each a 20 ps ramp."""
    t0, w = STEP_START, 20e-12
    if what == "push":
        return f"ISS xdut.{NODE_S} 0 pwl(0 0 {t0:.5e} 0 {t0 + w:.5e} {DI_S:.5e})\n"
    if what == "vbc":
        return f"ISC 0 xdut.vbc pwl(0 0 {t0:.5e} 0 {t0 + w:.5e} {DI_VBC:.5e})\n"
    raise ValueError(what)


def sens_extra(t_steps):
    """The sensitivity run's steps (the module's docstring, part 3)."""
    t1, t2, t3 = t_steps
    w = 20e-12          # precharge pulses
    lines = [f"ISX xdut.x 0 pwl(0 0 {t1:.5e} 0 {t1 + w:.5e} {DI_TAIL:.5e})",
             f"ISY xdut.y 0 pwl(0 0 {t1:.5e} 0 {t1 + w:.5e} {DI_TAIL:.5e})"]
    # VB_VAR: precharge its filter capacitor and the four gates, then hold the DC (dV / 1 MOhm
    # into the filter resistor, negligible but kept).
    qv, qg = C_VBVAR_EST * DV_VAR, C_GATE_EST * DV_VAR
    lines.append(f"ISV 0 xdut.vb_var pwl(0 0 {t2:.5e} 0 {t2 + w / 2:.5e} {2 * qv / w:.5e} "
                 f"{t2 + w:.5e} {DV_VAR / 1e6:.5e})")
    lines += [f"ISG{k} 0 xdut.{g} pwl(0 0 {t2:.5e} 0 {t2 + w / 2:.5e} {2 * qg / w:.5e} "
              f"{t2 + w:.5e} 0)" for k, g in enumerate(GATES)]
    # One gate (GP of core I): precharge, feed dV / R_GATE through its resistor and take the
    # same current back out of VB_VAR so that VB_VAR's DC stays.
    ig = DV_VAR / R_GATE
    lines.append(f"ISGP 0 xdut.{GATES[0]} pwl(0 0 {t3:.5e} 0 {t3 + w / 2:.5e} {2 * qg / w:.5e} "
                 f"{t3 + w:.5e} {ig:.5e})")
    lines.append(f"ISGV xdut.vb_var 0 pwl(0 0 {t3:.5e} 0 {t3 + w:.5e} {ig:.5e})")
    return "\n".join(lines) + "\n"


def frozen_runs(run, head, drift, coefs, f_core, t_start, inner):
    """Stage 3: .noise at K_FR frozen points of one core-I cycle of the pulse-free run (the
    docstring, part 2). Returns (futures, phases of core I, phases of core Q)."""
    t = drift["time"]
    zi = measure._rising_crossings(t, core_v(drift, "i"))
    zq = measure._rising_crossings(t, core_v(drift, "q"))
    k0 = np.searchsorted(zi, t_start)
    t_fr = zi[k0] + (zi[k0 + 1] - zi[k0]) * np.arange(K_FR) / K_FR
    th_i = 2 * np.pi * np.arange(K_FR) / K_FR
    th_q = core_phase(zq, t_fr)
    if np.any(~np.isfinite(th_q)):
        raise IsfError("no core-Q phase at some frozen point")
    volt = {n: np.interp(t_fr, t, drift[f"v({n})"]) for n in NODES + inner}
    futures = []
    for j in range(K_FR):
        th = {n: (th_i[j] if CORE_OF[n] == "i" else th_q[j]) for n in NODES}
        lines = [f"VF{n} xdut.{n} 0 dc {volt[n][j]:.9g}" for n in NODES]
        for k, n in enumerate(inner):
            lines += [f"LFB{k} xdut.{n} nfb{k} 1", f"VFB{k} nfb{k} 0 dc {volt[n][j]:.9g}"]
        weights = [" + ".join(f"({h_at(coefs, n, th[n], m):.9g})*i(VF{n})" for n in NODES)
                   for m in [None] + list(range(1, M_ISF + 1))]
        lines.append(f"BOA oa 0 V={weights[0]}")
        lines += [f"BOM{m} om{m} 0 V={weights[m]}" for m in range(1, M_ISF + 1)]
        lines.append("BOT ot 0 V=i(VFx)+i(VFy)")
        blocks = [noise_block(f"isf_fr{j}_a", "oa", [f_core, 2 * f_core]),
                  noise_block(f"isf_fr{j}_l", "oa", [FM]),
                  noise_block(f"isf_fr{j}_t", "ot", [FM])]
        blocks += [noise_block(f"isf_fr{j}_m{m}", f"om{m}", [m * f_core])
                   for m in range(1, M_ISF + 1)]
        futures.append(run.submit(f"isf_fr{j}", noise_deck(
            f"frozen point {j} of {K_FR}", head, "\n".join(lines) + "\n", blocks)))
    return futures, th_i, th_q


def sensitivities(sens, drift, f_core):
    """(K_vbvar and K_gate in Hz per V, a note) from the sensitivity run. The gates' DC is their
    mean over whole core periods (they swing 0.4 V at f_core)."""
    t_s, t_d = sens["time"], drift["time"]
    wins = [(SENS_START - 2e-9, SENS_START)] + [(t + 1e-9, t + 3e-9) for t in _t_steps()]
    df, _ = window_changes(sens, drift, wins, f_core)
    dv = [[window_mean(t_s, sens[f"v({g})"], a, b, f_core)
           - window_mean(t_d, drift[f"v({g})"], a, b, f_core) for g in GATES] for a, b in wins]
    dv_var = float(np.mean(dv[2]) - np.mean(dv[1]))
    dv_gate = dv[3][0] - dv[2][0]
    for what, x in (("VB_VAR", dv_var), ("gate GP", dv_gate)):
        if not abs(x) > 0.2 * DV_VAR:
            raise IsfError(f"the {what} step moved the gates by {x * 1e3:.3g} mV only")
    k_vbvar = (df[2] - df[1]) / dv_var
    others = sum(dv[3][k] - dv[2][k] for k in range(1, len(GATES)))
    k_gate = ((df[3] - df[2]) - k_vbvar / len(GATES) * others) / dv_gate
    note = (f"sensitivity run against the pulse-free run before its steps: {df[0] / 1e3:.4g} kHz; "
            f"gate steps {1e3 * dv_var:.4g} mV (all four), {1e3 * dv_gate:.4g} mV (GP)")
    return k_vbvar, k_gate, note


def window_changes(run, drift, wins, f_core, node=None):
    """RUN against the pulse-free run over each window of WINS: ([output frequency change in Hz],
    [window-mean change of v(NODE) in V over whole core periods], empty without NODE)."""
    df = [window_frequency(run["time"], out_v(run), a, b)
          - window_frequency(drift["time"], out_v(drift), a, b) for a, b in wins]
    dv = [window_mean(run["time"], run[f"v({node})"], a, b, f_core)
          - window_mean(drift["time"], drift[f"v({node})"], a, b, f_core)
          for a, b in wins] if node else []
    return df, dv


def settled_sensitivities(push, vbc, drift, f_core):
    """(pushing in Hz per A of each tail, K_vbc in Hz per V, settle_pct, a note) from the two
    settled-sensitivity runs over STEP_READ and STEP_CHECK after STEP_START: DI_S drawn at S is
    DI_S / 2 more in each tail. settle_pct is the
    larger change of the two figures from the read window to the check window, in percent."""
    wins = [(STEP_START + a, STEP_START + b) for a, b in (STEP_READ, STEP_CHECK)]
    df_p, _ = window_changes(push, drift, wins, f_core)
    df_c, dv_c = window_changes(vbc, drift, wins, f_core, "vbc")
    if not all(abs(x) > 2e-3 for x in dv_c):
        raise IsfError(f"the VBC step moved VBC by {[round(x * 1e3, 3) for x in dv_c]} mV only")
    pushing = [d / (DI_S / 2) for d in df_p]
    k_vbc = [d / v for d, v in zip(df_c, dv_c)]
    settle = 100 * max(abs(pushing[0] / pushing[1] - 1), abs(k_vbc[0] / k_vbc[1] - 1))
    note = (f"settled sensitivities, {STEP_READ[0] * 1e9:.3g} to {STEP_READ[1] * 1e9:.3g} ns after "
            f"the steps (checked {STEP_CHECK[0] * 1e9:.3g} to {STEP_CHECK[1] * 1e9:.3g} ns after): "
            f"{DI_S * 1e6:.4g} uA drawn at S {df_p[0] / 1e6:.4g} MHz ({df_p[1] / 1e6:.4g}), "
            f"{DI_VBC * 1e6:.3g} uA into VBC {1e3 * dv_c[0]:.4g} mV and {df_c[0] / 1e6:.4g} MHz "
            f"({1e3 * dv_c[1]:.4g} mV, {df_c[1] / 1e6:.4g} MHz)")
    return pushing[0], k_vbc[0], settle, note


def bias_noise_deck(head, k_vbc, k_vbvar):
    """.noise of the DC operating point at FM on K_vbc v(VBC) + K_vbvar v(VB_VAR), in Hz: the
    frequency noise of pp_bias's devices through both (their correlation kept)."""
    extra = f"BOB ob 0 V={k_vbc:.9g}*v(xdut.vbc)+{k_vbvar:.9g}*v(xdut.vb_var)\n"
    return noise_deck("lf: pp_bias through VBC and VB_VAR at 1 MHz", head, extra,
                      [noise_block("isf_lf_bias", "ob", [FM])])


def white_part(work, f_core):
    """RF (white) part: {group: S_phi at FM in rad^2/Hz} from the frozen points."""
    s = {}
    for j in range(K_FR):
        pa = [_noise(work, f"isf_fr{j}_a", [f_core, 2 * f_core], i) for i in (0, 1)]
        pm = {m: _noise(work, f"isf_fr{j}_m{m}", [m * f_core]) for m in range(1, M_ISF + 1)}
        for name in device_totals(list(pa[0]))[0]:
            group, _, how = group_of(name, RF_GROUPS)
            if how == "full_f0":
                val = pa[0][name]
            elif how == "full_2f0":
                val = pa[1][name]
            else:
                val = sum(pm[m].get(name, 0.0) for m in pm)
            s[group] = s.get(group, 0.0) + val / K_FR
    return {g: v / (2 * np.pi * FM) ** 2 for g, v in s.items()}


def lowf_part(work, coefs, th_i, th_q, pushing, k_gate):
    """Low-frequency part: {group: S_phi at FM in rad^2/Hz} (the docstring, part 3)."""
    amp_tail, amp_pair = {}, {}
    for j in range(K_FR):
        th = {n: (th_i[j] if CORE_OF[n] == "i" else th_q[j]) for n in NODES}
        pt = _noise(work, f"isf_fr{j}_t", [FM])
        for name in _leaf_generators(pt):
            g = group_of(name, TAIL_GROUPS)
            if g is not None:
                amp_tail.setdefault((g[0], name), []).append(math.sqrt(pt[name]))
        pl = _noise(work, f"isf_fr{j}_l", [FM])
        for name in _leaf_generators(pl):
            dev = [d for d in PAIR_DEVICES if d in name]
            if "_flicker" in name and dev:
                drain, source = PAIR_DEVICES[dev[0]]
                sign = math.copysign(1.0, h_at(coefs, source, th[source])
                                     - h_at(coefs, drain, th[drain]))
                amp_pair.setdefault(name, []).append(sign * math.sqrt(pl[name]))
    s = {}
    for (g, name), a in amp_tail.items():
        if len(a) != K_FR:
            raise IsfError(f"{name} missing at some frozen point")
        s[g] = s.get(g, 0.0) + (pushing / 2) ** 2 * np.mean(a) ** 2 / FM ** 2
    s["pair_flicker"] = sum(np.mean(a) ** 2 for a in amp_pair.values()) / (2 * np.pi * FM) ** 2
    pb = _noise(work, "isf_lf_bias", [FM])
    for name in device_totals(list(pb))[0]:
        g = group_of(name, BIAS_GROUPS)
        if g is not None and g[0] != "vbt":
            s[g[0]] = s.get(g[0], 0.0) + pb[name] / FM ** 2
    s_gates = 0.0
    for k, g in enumerate(GATES):
        pg = _noise(work, f"isf_lf_g{k}", [FM])
        res = f"xdut.{g.rsplit('_', 1)[0]}_xr{g.rsplit('_', 1)[1]}."     # xcore.xoi_gp -> _xrgp.
        mine = [n for n in device_totals(list(pg))[0] if res in n]
        if len(mine) != 1:
            raise IsfError(f"no single noise total of the resistor of {g}: {mine}")
        s_gates += pg[mine[0]]
    s["gates"] = k_gate ** 2 * s_gates / FM ** 2
    return s


def phase_noise_figures(s_phi):
    """The figures of the phase noise from the sources' shares s_phi {group: S_phi at FM in
    rad^2/Hz}: pn_1mhz_dbc, pn_white_dbc, pn_lowf_dbc and share_GROUP_dbc."""
    white = sorted({g[0] for g in RF_GROUPS})
    lowf = ["vbt", "vbc", "tail_other", "mc_flicker", "pair_flicker", "vbvar", "gates"]
    s_white = sum(s_phi.get(g, 0.0) for g in white)
    s_lowf = sum(s_phi.get(g, 0.0) for g in lowf)
    fig = {"pn_1mhz_dbc": dbc(s_white + s_lowf), "pn_white_dbc": dbc(s_white),
           "pn_lowf_dbc": dbc(s_lowf)}
    for g in white + lowf:
        if g != "other_rf" or s_phi.get(g):     # other_rf: devices outside the named groups
            fig[f"share_{g}_dbc"] = dbc(s_phi.get(g, 0.0))
    return fig
