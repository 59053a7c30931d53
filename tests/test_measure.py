"""Tests of pushpush/measure.py: the raw reader's checks (R11), the figures of the bench contract,
the validity gate (R7) and the phase-step reader (R9).

The case files are written by tests/cases/make_cases.py into pytest's temporary folder; the
figures expected here are worked out from the numbers the generator states, not read from it.
The real-file test runs ngspice-45 and fails (never skips) where ngspice is missing.
"""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pushpush.measure import (FAILING, RawError, _rising_crossings, frequency_ghz, osc_figures,
                              phase_step, power_mw, print_figures, quad_deg, quad_err_deg,
                              read_raw, rejection_db, swing_mv, tones, validity, vstress_max_v)

GENERATOR = Path(__file__).parent / "cases" / "make_cases.py"
TSTOP = 6e-9  # stop time of the generator's osc-style runs
TAG = "cases"  # run tag of the generator's files


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """The folder of case files, written once for this module by the generator."""
    folder = tmp_path_factory.mktemp("cases")
    subprocess.run([sys.executable, str(GENERATOR), str(folder)], check=True)
    return folder


def out_of(raw):
    return raw["time"], raw["v(outp)"] - raw["v(outn)"]


# ---------------------------------------------------------------------------------------------
# Figures on known waveforms

def test_frequency_of_a_sine_on_uneven_steps(cases):
    t, out = out_of(read_raw(cases / "sine.raw", tag=TAG, tstop=TSTOP))
    assert np.any(np.abs(np.diff(np.diff(t))) > 1e-13)  # the steps are uneven
    assert frequency_ghz(t, out) == pytest.approx(20.3, rel=1e-4)


def test_quadrature_error_sign_flips_when_i_and_q_swap(cases):
    raw = read_raw(cases / "quad92.raw", tag=TAG)
    t, vi, vq = raw["time"], raw["v(i)"], raw["v(q)"]
    q = quad_deg(t, vi, vq, 20e9)
    assert q == pytest.approx(92, abs=0.05)
    assert quad_err_deg(q) == pytest.approx(2, abs=0.05)
    q_swapped = quad_deg(t, vq, vi, 20e9)
    assert q_swapped == pytest.approx(-92, abs=0.05)
    assert quad_err_deg(q_swapped) == pytest.approx(-2, abs=0.05)
    # signed distance to the nearer of +90 and -90
    assert [quad_err_deg(x) for x in (88.5, -88.5, 179, -1, 90)] == [-1.5, 1.5, 89, 89, 0]


def test_rejection_from_two_tones_in_both_orders(cases):
    expected = 20 * math.log10(300 / 10)  # 29.54 dB
    raw = read_raw(cases / "tones.raw", tag=TAG)
    assert rejection_db(raw["time"], raw["v(out)"], 20e9) == pytest.approx(expected, abs=0.05)
    a_half, _, a_full, _ = tones(raw["time"], raw["v(out)"], 20e9)
    assert (a_half, a_full) == (pytest.approx(0.010, rel=3e-3), pytest.approx(0.300, rel=3e-3))
    raw = read_raw(cases / "tones_swapped.raw", tag=TAG)
    assert rejection_db(raw["time"], raw["v(out)"], 20e9) == pytest.approx(-expected, abs=0.05)


def test_vstress_is_the_largest_difference_after_enable():
    t = np.linspace(0, 2e-9, 2001)
    va = np.where(t < 0.2e-9, 5.0, 1.0 + 0.4 * np.sin(2 * np.pi * 10e9 * t))  # 5 V before EN only
    vb = np.zeros_like(t)
    vc = 0.6 - 0.7 * np.sin(2 * np.pi * 10e9 * t)  # va - vc = 0.4 + 1.1 sin: 1.5 V at most
    assert vstress_max_v(t, [(va, vb), (va, vc)]) == pytest.approx(1.5, abs=1e-3)
    assert vstress_max_v(t, [(va, vb)]) == pytest.approx(1.4, abs=1e-3)
    with pytest.raises(ValueError):
        vstress_max_v(t, [])


# ---------------------------------------------------------------------------------------------
# The good run and the runs that do not count (R7)

GOOD = {"f_ghz": 20.0,
        "rej_db": 20 * math.log10(0.35 / 0.007),           # 33.98 dB
        "quad_deg": 88.5,
        "quad_err_deg": 1.5,
        "swing_mv": 1e3 * (0.35 + 0.007 / 2 + 0.007 ** 2 / (16 * 0.35)),  # half p-p, 353.51 mV
        "startup_ns": 1.5 - 0.2 + 0.1 * math.log(9),       # logistic: 90% at t0 + tau ln 9
        "power_mw": 1.2 * 10.0}


def test_good_run_gives_its_figures(cases):
    d = osc_figures(read_raw(cases / "good.raw", tag=TAG, tstop=TSTOP), 1.2, TSTOP)
    assert d["valid"] is True and d["reason"] == "ok"
    assert d["f_ghz"] == pytest.approx(GOOD["f_ghz"], rel=1e-4)
    assert d["rej_db"] == pytest.approx(GOOD["rej_db"], abs=0.1)
    assert d["quad_deg"] == pytest.approx(GOOD["quad_deg"], abs=0.05)
    assert d["quad_err_deg"] == pytest.approx(GOOD["quad_err_deg"], abs=0.05)
    assert d["swing_mv"] == pytest.approx(GOOD["swing_mv"], abs=1.5)
    assert d["startup_ns"] == pytest.approx(GOOD["startup_ns"], abs=0.02)
    assert d["power_mw"] == pytest.approx(GOOD["power_mw"], rel=1e-3)


def test_good_run_with_i_and_q_swapped_flips_quad_deg_only(cases):
    raw = read_raw(cases / "good.raw", tag=TAG, tstop=TSTOP)
    raw["v(ip)"], raw["v(qp)"] = raw["v(qp)"], raw["v(ip)"]
    raw["v(in)"], raw["v(qn)"] = raw["v(qn)"], raw["v(in)"]
    d = osc_figures(raw, 1.2, TSTOP)
    assert d["valid"] is True
    assert d["quad_deg"] == pytest.approx(-88.5, abs=0.05)
    assert d["quad_err_deg"] == pytest.approx(1.5, abs=0.05)  # the row reads the magnitude


@pytest.mark.parametrize("name, why", [("flat", "does not oscillate"),
                                       ("ramp", "not settled"),
                                       ("beat", "not locked")])
def test_runs_that_do_not_count_give_failing_values(cases, name, why):
    d = osc_figures(read_raw(cases / f"{name}.raw", tag=TAG, tstop=TSTOP), 1.2, TSTOP)
    assert d["valid"] is False
    assert why in d["reason"]
    for figure, value in FAILING.items():
        assert d[figure] == value
    assert math.isnan(d["quad_deg"])
    assert d["power_mw"] == pytest.approx(12.0, rel=1e-3)


def test_flat_run_has_no_frequency(cases):
    # a noise floor's zero crossings are no frequency: f_ghz is NaN, printed as failing
    d = osc_figures(read_raw(cases / "flat.raw", tag=TAG, tstop=TSTOP), 1.2, TSTOP)
    assert math.isnan(d["f_ghz"])


def test_beat_also_fails_the_steady_quadrature(cases):
    d = osc_figures(read_raw(cases / "beat.raw", tag=TAG, tstop=TSTOP), 1.2, TSTOP)
    assert "quadrature not steady" in d["reason"]


def test_gate_fails_a_run_that_ended_early(cases):
    raw = read_raw(cases / "early.raw", tag=TAG)  # read without its stop time
    d = osc_figures(raw, 1.2, TSTOP)
    assert d["valid"] is False and "before its stop time" in d["reason"]
    assert d["startup_ns"] == FAILING["startup_ns"]
    t, out = out_of(raw)
    ok, reason = validity(t, out, raw["v(ip)"] - raw["v(in)"], raw["v(qp)"] - raw["v(qn)"], TSTOP)
    assert ok is False and reason.startswith("ended at")


def test_osc_figures_needs_every_waveform(cases):
    with pytest.raises(RawError, match="lacks v\\(ip\\)"):
        osc_figures(read_raw(cases / "sine.raw", tag=TAG), 1.2, TSTOP)


def test_print_figures_one_a_line_and_reason_as_text(cases, capsys):
    print_figures(osc_figures(read_raw(cases / "ramp.raw", tag=TAG, tstop=TSTOP), 1.2, TSTOP))
    lines = capsys.readouterr().out.splitlines()
    assert lines[:7] == ["f_ghz = 20.0002", "rej_db = 0", "quad_err_deg = 90", "quad_deg = nan",
                         "swing_mv = 0", "startup_ns = 999", "power_mw = 12"]
    assert lines[7] == "valid = 0"
    assert lines[8].startswith("* reason = not settled")
    assert len(lines) == 9


# ---------------------------------------------------------------------------------------------
# The reader's checks (R11)

def test_truncated_raw_raises(cases):
    with pytest.raises(RawError, match="truncated"):
        read_raw(cases / "truncated.raw", tag=TAG)


def test_raw_ending_before_its_stop_time_raises(cases):
    with pytest.raises(RawError, match="before its stop time"):
        read_raw(cases / "early.raw", tag=TAG, tstop=TSTOP)


def test_raw_of_the_wrong_run_tag_raises(cases):
    with pytest.raises(RawError, match="not of run tag=cases"):
        read_raw(cases / "wrong_tag.raw", tag=TAG)
    with pytest.raises(RawError, match="not of run tag=case"):  # a whole word, not a prefix
        read_raw(cases / "good.raw", tag="case")


def test_binary_raw_of_the_wrong_plot_raises(cases):
    with pytest.raises(RawError, match="plot is 'DC transfer characteristic'"):
        read_raw(cases / "wrong_plot.raw", tag=TAG)


def test_raw_holding_nan_raises(cases):
    with pytest.raises(RawError, match="v\\(qp\\) holds NaN"):
        read_raw(cases / "nan.raw", tag=TAG)


def test_missing_empty_and_unparsed_files_raise(tmp_path):
    with pytest.raises(RawError, match="no such file"):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")
    (tmp_path / "log.raw").write_text("Error: timestep too small\n")
    with pytest.raises(RawError, match="header unparsed"):
        read_raw(tmp_path / "log.raw")
    (tmp_path / "odd.raw").write_text("Title: t\nPlotname: Transient Analysis\nFlags: real\n"
                                      "Colour: blue\nNo. Variables: 1\nNo. Points: 1\n"
                                      "Variables:\n\t0\ttime\ttime\nValues:\n 0\t0.0\n\n")
    with pytest.raises(RawError, match="header unparsed: line 'Colour: blue'"):
        read_raw(tmp_path / "odd.raw")


# ---------------------------------------------------------------------------------------------
# The phase-step reader (R9)

@pytest.mark.parametrize("name, step", [("step_pos", 0.01), ("step_neg", -0.01)])
def test_phase_step_on_a_drifting_sine(cases, name, step):
    t, out = out_of(read_raw(cases / f"{name}.raw", tag=TAG))
    dphi, residual = phase_step(t, out, 2e-9, 20e9)
    assert dphi == pytest.approx(step, rel=0.05)
    assert residual < 20e-15  # the drift's curvature, about 9 fs, and the noise


def test_phase_step_needs_crossings_either_side(cases):
    t, out = out_of(read_raw(cases / "step_pos.raw", tag=TAG))
    with pytest.raises(ValueError, match="fewer than 20 crossings"):
        phase_step(t, out, 0.5e-9, 20e9)


# ---------------------------------------------------------------------------------------------
# A real ngspice raw file

DECK = """tiny deck: a 5 GHz sine into a resistor, a 1.2 V supply into 1 kOhm
Vdd vdd 0 1.2
Rdd vdd 0 1k
V1 a 0 SIN(0 0.5 5e9)
R1 a 0 1k
.tran 2p 4n
.control
run
set curplottitle = "pushpush tag=real"
write real.raw v(a) i(v1) i(vdd)
set filetype=ascii
write real_ascii.raw v(a) i(v1) i(vdd)
.endc
.end
"""


def test_real_ngspice_raw_files(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH: the real-file test cannot run"
    (tmp_path / "tiny.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "tiny.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    binary = read_raw(tmp_path / "real.raw", tag="real", tstop=4e-9)
    ascii_ = read_raw(tmp_path / "real_ascii.raw", tag="real", tstop=4e-9)
    assert list(binary) == ["time", "v(a)", "i(v1)", "i(vdd)"]
    assert list(ascii_) == list(binary)
    for name in binary:
        np.testing.assert_allclose(ascii_[name], binary[name], rtol=1e-12, atol=1e-300)
    t = binary["time"]
    np.testing.assert_allclose(binary["v(a)"], 0.5 * np.sin(2 * np.pi * 5e9 * t), atol=1e-9)
    # the source delivering current reads negative, and power_mw turns it positive
    np.testing.assert_allclose(binary["i(v1)"], -binary["v(a)"] / 1e3, atol=1e-12)
    assert power_mw(t, binary["i(vdd)"], 1.2) == pytest.approx(1.44, rel=1e-9)
    assert frequency_ghz(t, binary["v(a)"]) == pytest.approx(5.0, rel=1e-4)
    assert swing_mv(t, binary["v(a)"]) == pytest.approx(500, rel=1e-3)

    with pytest.raises(RawError, match="not of run tag=other"):
        read_raw(tmp_path / "real.raw", tag="other")
    with pytest.raises(RawError, match="plot is 'Transient Analysis'"):
        read_raw(tmp_path / "real.raw", plot="AC Analysis")
    with pytest.raises(RawError, match="before its stop time"):
        read_raw(tmp_path / "real.raw", tstop=5e-9)
    for name in ("real.raw", "real_ascii.raw"):
        data = (tmp_path / name).read_bytes()
        (tmp_path / f"cut_{name}").write_bytes(data[:len(data) - 1001])
        with pytest.raises(RawError, match="truncated"):
            read_raw(tmp_path / f"cut_{name}", tag="real")
        (tmp_path / f"two_{name}").write_bytes(data + data)  # a second plot after the first
        with pytest.raises(RawError, match="more data than 'No. Points' says"):
            read_raw(tmp_path / f"two_{name}", tag="real")


# ---------------------------------------------------------------------------------------------
# The stop time of a run that stops once settled (benches/osc.sp, review K7)

def _ascii_raw(path, title, times):
    rows = "".join(f" {k}\t{t:.6e}\n" for k, t in enumerate(times))
    path.write_text(f"Title: {title}\nPlotname: Transient Analysis\nFlags: real\n"
                    f"No. Variables: 1\nNo. Points: {len(times)}\n"
                    f"Variables:\n\t0\ttime\ttime\nValues:\n{rows}\n")
    return path


def test_run_stop_reads_a_settled_stop_from_the_title(tmp_path):
    from pushpush.measure import run_stop
    times = [0.0, 5e-9, 10e-9, 15.0001e-9]
    assert run_stop(_ascii_raw(tmp_path / "s.raw", "pushpush tag=osc stop=settled", times),
                    20e-9) == pytest.approx(15.0001e-9)
    assert run_stop(_ascii_raw(tmp_path / "f.raw", "pushpush tag=osc", times), 20e-9) == 20e-9


def test_run_stop_refuses_a_settled_stop_before_the_checks_begin(tmp_path):
    from pushpush.measure import run_stop
    path = _ascii_raw(tmp_path / "e.raw", "pushpush tag=osc stop=settled", [0.0, 5e-9, 10e-9])
    with pytest.raises(RawError, match="stopped once settled at 10 ns"):
        run_stop(path, 20e-9)


def test_rising_crossings_cubic_on_a_2ps_grid():
    # a 20 GHz tone with a third harmonic, sampled every 2 ps off its phase: the true crossings
    # from a 0.01 fs grid; the cubic's error stays within 3 fs where a straight line's reaches 20
    f, h = 20.3e9, 2e-12
    wave = lambda t: np.sin(2 * np.pi * f * t) + 0.2 * np.sin(6 * np.pi * f * t + 0.4)
    t = np.arange(0, 2e-9, h) + 0.37e-12
    got = _rising_crossings(t, wave(t))
    k = np.arange(1, 40)
    truth = []
    for n in k:   # bisection on each rising crossing near n / f
        lo, hi = (n - 0.25) / f, (n + 0.25) / f
        for _ in range(60):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if wave(mid) < 0 else (lo, mid)
        truth.append((lo + hi) / 2)
    truth = np.array(truth)
    near = np.array([got[np.argmin(np.abs(got - x))] for x in truth])
    assert np.max(np.abs(near - truth)) < 3e-15
