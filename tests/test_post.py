"""Tests of the tune bench's own figures (pushpush/post.py and the functions of pushpush/measure.py
it uses): the gate-oxide stress rule, drain to source, the fast-start end and the bias error,
the core current from the tank coil, and a missing saved vector failing the bench.

Every waveform is synthetic; the figures expected are worked out here from the numbers given.
"""
import math
import re
from pathlib import Path

import numpy as np
import pytest

from pushpush import measure, post

T_EN = 0.2e-9


def grid(tstop=20e-9, step=1e-12):
    return np.arange(0, tstop + step / 2, step)


# ---------------------------------------------------------------------------------------------
# The stress rule (D5, E1)

def test_gate_below_source_and_drain_counts_its_bulk():
    t = grid(4e-9)
    vg = np.full_like(t, 0.9)
    vs = np.full_like(t, 1.2)
    vd = 1.0 + 0.5 * np.sin(2 * np.pi * 10e9 * t)
    # gate to source 0.3 V, gate to drain at most 0.6 V, gate to bulk 0.9 V where vd > 0.9 V
    volts, pair, when = measure.gate_stress(t, vg, vd, vs, 0.0, T_EN)
    assert (volts, pair) == (pytest.approx(0.9), "gate-bulk")
    assert np.interp(when, t, vd) > 0.9


def test_gate_above_one_of_source_and_drain_does_not_count_its_bulk():
    t = grid(4e-9)
    vg = np.full_like(t, 0.9)
    vs = np.full_like(t, 1.2)
    vd = np.full_like(t, 0.5)  # the gate sits above the drain: a channel, no oxide to bulk
    volts, pair, _ = measure.gate_stress(t, vg, vd, vs, 0.0, T_EN)
    assert (volts, pair) == (pytest.approx(0.4), "gate-drain")
    # source and drain swapped: the same device, the same figure, named from the other side
    volts, pair, _ = measure.gate_stress(t, vg, vs, vd, 0.0, T_EN)
    assert (volts, pair) == (pytest.approx(0.4), "gate-source")


def test_gate_stress_counts_from_enable_on():
    t = grid(2e-9)
    vg = np.where(t < 0.1e-9, 3.0, 1.0)  # 3 V before EN is not counted
    zero = np.zeros_like(t)
    volts, pair, when = measure.gate_stress(t, vg, zero, zero, 0.0, T_EN)
    assert (volts, pair) == (pytest.approx(1.0), "gate-source")
    assert when >= T_EN


def test_varactor_gate_against_its_channel_at_vt():
    t = grid(4e-9)
    vt = np.full_like(t, 0.98)
    # gate above VT: channel 0.22 V; the 1.2 V to bulk is not counted
    volts, pair, _ = measure.gate_stress(t, np.full_like(t, 1.2), vt, vt, 0.0, T_EN)
    assert (volts, pair) == (pytest.approx(0.22), "gate-source")
    # gate below VT: no channel, the oxide sees the bulk, 0.7 V against 0.28 V to VT
    volts, pair, _ = measure.gate_stress(t, np.full_like(t, 0.7), vt, vt, 0.0, T_EN)
    assert (volts, pair) == (pytest.approx(0.7), "gate-bulk")
    # a swinging gate: 0.9 + 1.0 sin against VT = 0.1 V is 1.8 V at the gate's peak
    vg = 0.9 + 1.0 * np.sin(2 * np.pi * 10e9 * t)
    volts, pair, when = measure.gate_stress(t, vg, 0 * t + 0.1, 0 * t + 0.1, 0.0, T_EN)
    assert (volts, pair) == (pytest.approx(1.8, abs=1e-4), "gate-source")
    assert np.interp(when, t, vg) == pytest.approx(1.9, abs=1e-4)


def test_drain_to_source_from_enable_on():
    t = grid(4e-9)
    vd = 1.2 + 0.7 * np.sin(2 * np.pi * 10e9 * t)
    vs = 0.3 + 0.2 * np.sin(2 * np.pi * 20e9 * t)
    volts, when = measure.drain_source_v(t, vd, vs, T_EN)
    assert volts == pytest.approx(np.max(np.abs(vd - vs)[t >= T_EN]))
    assert volts > 1.4


def quiet_run(vdd=1.2, code=7, rcode=2, vt=0.1, tstop=20e-9):
    """A raw dict (names as post reads them, after rename_dut) with every vector the tune bench
    saves: tank nodes at VDD, sources at 0.4 V, bank nodes at VDD/2, gates at their biases, bit
    levels and VT as given, coil currents of half the design current a half, FS high from 0.3 ns to the end."""
    t = grid(tstop)
    c = lambda v: np.full_like(t, float(v))
    raw = {"time": t}
    for n in ("ip", "in", "qp", "qn"):
        raw[f"v({n})"] = c(vdd)
    for n in ("x", "y", "xcore.xc_s"):
        raw[f"v({n})"] = c(0.2)
    for n in ("xcore.xc_g1", "xcore.xc_g2", "xcore.xbufp_g", "xcore.xbufn_g"):
        raw[f"v({n})"] = c(0.7)
    raw["v(outp)"] = raw["v(outn)"] = c(vdd - 0.3)
    raw["i(vdd)"] = c(-8e-3)
    for k in range(3):
        raw[f"v(b{k})"] = c(vdd * ((code >> k) & 1))
    for k in range(2):
        raw[f"v(r{k})"] = c(vdd * ((rcode >> k) & 1))
    raw["v(vt)"] = c(vt)
    for core in "iq":
        for g in ("gp", "gn"):
            raw[f"v(xcore.xo{core}_{g})"] = c(0.6)
    for bank, units in (("xbi", post.UNITS3), ("xbq", post.UNITS3), ("xbr", post.UNITS2)):
        for u in units:
            for n in "ab":
                raw[f"v(xcore.{bank}_{u}_{n})"] = c(vdd / 2)
    for core in "iq":
        raw[f"i(l.xdut.xl{core}.l1)"] = c(-post.CORE_CURRENT_A / 2)
        raw[f"i(l.xdut.xl{core}.l2)"] = c(post.CORE_CURRENT_A / 2)
    for n in ("vbt", "xbias.vb0"):
        raw[f"v({n})"] = c(0.75)
    for n in ("vb_var", "xbias.vv0"):
        raw[f"v({n})"] = c(0.85)
    raw["v(xbias.fs)"] = np.where(t > 0.3e-9, vdd, 0.0)
    return raw


def test_stress_names_the_varactor_and_its_channel():
    raw = quiet_run(vt=0.1)
    t = raw["time"]
    raw["v(xcore.xoq_gn)"] = 0.6 + 1.0 * np.sin(2 * np.pi * 10e9 * t)  # 1.5 V to VT = 0.1 V
    (volts, why), (vds, why_ds) = post.stress(raw)
    assert volts == pytest.approx(1.5, abs=1e-4)
    assert why.startswith("xcore.xoq_xvn (varactor) gate-channel (g=xcore.xoq_gn, VT)")
    # drain to source: the pairs' ip to x, 1.2 - 0.2 V; varactors have none
    assert vds == pytest.approx(1.0)
    assert "varactor" not in why_ds


def test_stress_takes_the_bank_gates_from_the_run():
    # resonator code 2: R1 high. bank2's xu1a switch with its nodes at 0 V sees its gate, 1.2 V;
    # a code recomputed as B >> 1 = 3 would also hold R0 high and xu0 would be named
    raw = quiet_run(code=7, rcode=2)
    for u in ("xu0", "xu1a"):
        for n in "ab":
            raw[f"v(xcore.xbr_{u}_{n})"][:] = 0.0
    (volts, why), _ = post.stress(raw)
    assert volts == pytest.approx(1.2)
    assert why.startswith("xcore.xbr_xu1a_xs gate-source (g=r1, xcore.xbr_xu1a_b)")


# ---------------------------------------------------------------------------------------------
# Fast-start end and bias error (D1, E3)

def test_falling_fs_gives_its_instant():
    t = grid()
    fs = np.interp(t, [0, 0.3e-9, 0.5e-9, 0.6e-9, 0.7e-9, 12e-9, 12.1e-9, 20e-9],
                   [0, 1.2, 1.2, 0, 1.2, 1.2, 0, 0])
    # the dip at 0.55 ns is before 1 ns and does not count; the fall through 0.6 V is at 12.05 ns
    assert measure.falling_edge(t, fs, 0.6, 1e-9) == pytest.approx(12.05e-9, abs=1e-15)


def test_bias_error_at_fs_end():
    raw = quiet_run()
    t = raw["time"]
    raw["v(xbias.fs)"] = np.where((t > 0.3e-9) & (t < 12e-9), 1.2, 0.0)
    raw["v(vbt)"] = 0.75 * (1 - 0.04 * np.exp(-(t - 0.2e-9) / 4e-9))  # 1.5% low at 4.2 ns
    raw["v(vb_var)"] = np.full_like(t, 0.85 * 1.001)  # 0.1% high
    (err, why), (settle, _) = post.bias(raw, 1.2)
    # FS crosses 0.6 V between the samples at 11.999 and 12.000 ns
    expected = 4 * math.exp(-(12e-9 - 0.5e-12 - 0.2e-9) / 4e-9)
    assert err == pytest.approx(expected, rel=1e-3)
    assert why.startswith("VBT at FS end 12 ns")
    final = np.mean(raw["v(vbt)"][t >= 18e-9])
    assert settle == pytest.approx(100 * abs(0.75 * (1 - 0.04 * math.exp(-1)) / final - 1), rel=1e-3)
    # VB_VAR 0.5% high is now the larger error
    raw["v(vb_var)"] = np.full_like(t, 0.85 * 1.005)
    (err, why), _ = post.bias(raw, 1.2)
    assert err == pytest.approx(0.5, rel=1e-6)
    assert why.startswith("VB_VAR at FS end")


def test_fs_that_never_falls_gives_the_failing_value():
    raw = quiet_run()  # FS high from 0.3 ns to the end
    (err, why), _ = post.bias(raw, 1.2)
    assert err == 100
    assert "FS does not fall below VDD/2" in why


# ---------------------------------------------------------------------------------------------
# Core current from the tank coil (D2)

def test_core_current_from_the_coil_halves():
    t = grid()
    ripple = 0.8e-3 * np.sin(2 * np.pi * 10e9 * t)
    i_l1 = -1.1e-3 + ripple  # from A into the coil: the tap's current leaves through A
    i_l2 = 1.2e-3 + ripple   # from the tap towards B
    assert measure.core_current_a(t, i_l1, i_l2) == pytest.approx(2.3e-3, rel=1e-6)


def test_tail_error_of_the_core_further_from_the_design_value():
    raw = quiet_run()
    half = post.CORE_CURRENT_A / 2
    raw["i(l.xdut.xli.l2)"][:] = half + 0.1e-3  # core I 0.1 mA over the design value
    raw["i(l.xdut.xlq.l1)"][:] = -(half - 0.3e-3)  # core Q 0.3 mA under it
    err, why = post.tail(raw)
    assert err == pytest.approx(100 * 0.3e-3 / post.CORE_CURRENT_A)
    assert why.startswith("core Q")


# ---------------------------------------------------------------------------------------------
# A missing vector fails the bench (R11)

@pytest.mark.parametrize("name, reader", [
    ("v(xcore.xbr_xu1b_b)", post.stress), ("v(r1)", post.stress), ("v(vt)", post.stress),
    ("i(l.xdut.xlq.l2)", post.tail), ("v(xbias.fs)", lambda raw: post.bias(raw, 1.2)),
    ("v(xbias.vv0)", lambda raw: post.bias(raw, 1.2))])
def test_a_missing_saved_vector_raises(name, reader):
    raw = quiet_run()
    del raw[name]
    with pytest.raises(measure.RawError, match=re.escape(name)):
        reader(raw)


def write_raw(path, raw, tag):
    """raw, names as the deck writes them (with 'xdut.'), as an ngspice binary raw file."""
    names = list(raw)
    head = [f"Title: pushpush tag={tag}", "Date: synthetic", "Plotname: Transient Analysis",
            "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(raw['time'])}",
            "Variables:"]
    head += [f"\t{k}\t{n}\t{'time' if n == 'time' else n[0]}" for k, n in enumerate(names)]
    head.append("Binary:")
    data = np.column_stack([raw[n] for n in names]).astype("<f8")
    Path(path).write_bytes(("\n".join(head) + "\n").encode() + data.tobytes())


def deck_names(raw):
    """The deck's names of a quiet_run dict: rename_dut undone on the DUT's nets."""
    top = {"time", "v(outp)", "v(outn)", "i(vdd)", "v(vt)"} | {f"v(b{k})" for k in range(3)} \
        | {f"v(r{k})" for k in range(2)}
    return {n if n in top or n.startswith("i(l.") else n.replace("(", "(xdut.", 1): v
            for n, v in raw.items()}


def run_folder(tmp_path, drop=None):
    for name, code, vt in post.TUNE:
        raw = deck_names(quiet_run(code=code, vt=vt))
        if drop:
            del raw[drop]
        write_raw(tmp_path / f"tune_{name}.raw", raw, f"tune_{name}")
    return tmp_path


def test_tune_prints_every_own_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path)))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main("tune") == 0
    lines = capsys.readouterr().out.splitlines()
    figs = dict(l.split(" = ") for l in lines if not l.startswith("*"))
    for key in post.OWN:
        assert key in figs
        assert sum(l.startswith(f"* tune_") and f" {key} " in l for l in lines) == 3
    assert float(figs["bias_err_pct"]) == 100  # FS never falls in the quiet runs
    assert float(figs["tail_err_pct"]) == pytest.approx(0)  # the design current a core


def test_tune_with_a_vector_missing_prints_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, drop="v(xdut.xcore.xbq_xu2d_a)")))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main("tune") == 1
    lines = capsys.readouterr().out.splitlines()
    assert all(l.startswith("*") for l in lines)
    assert "lacks v(xcore.xbq_xu2d_a)" in lines[-1]
