"""Tests of the pure functions of the phase-noise estimate (pushpush/isf_run.py, isf_pulse.py
and isf_noise.py): the ISF's Fourier weighting on a synthetic ISF, the linearity fit, the
tail-to-ISF angle, the phase-step read on a waveform with a known step, the pulse schedule and
spacing, the amplitude time constant from a step, the inner nodes read from the netlist, and the
noise raw file's repeated names. No ngspice: every input is built here from
the numbers stated beside it.
"""
import math

import numpy as np
import pytest

from pushpush import isf_noise, isf_pulse, isf_run, measure
from pushpush.measure import RawError


def synthetic_isf(theta):
    """h = 0.1 + 1.0 cos(theta - 0.3) + 0.2 sin(2 theta) + 0.05 cos(3 theta + 1)."""
    return 0.1 + np.cos(theta - 0.3) + 0.2 * np.sin(2 * theta) + 0.05 * np.cos(3 * theta + 1)


def spread_phases(k=16, seed=3):
    """k phases about one cycle, each moved from k uniform ones by up to a tenth of a step."""
    rng = np.random.default_rng(seed)
    return (2 * np.pi * (np.arange(k) + 0.2 * rng.uniform(-0.5, 0.5, k)) / k) % (2 * np.pi)


def test_core_phase_is_linear_between_crossings():
    crossings = np.array([0.0, 1.0, 2.5])
    theta = isf_pulse.core_phase(crossings, [0.25, 1.0, 1.75, 3.0, -0.1])
    assert theta[:3] == pytest.approx([np.pi / 2, 0.0, np.pi])
    assert np.isnan(theta[3]) and np.isnan(theta[4])


def test_fourier_fit_recovers_the_harmonics_of_a_synthetic_isf():
    theta = spread_phases()
    coef = isf_pulse.fourier_fit(theta, synthetic_isf(theta), 4)
    assert isf_pulse.harmonics(coef) == pytest.approx([0.1, 1.0, 0.2, 0.05, 0.0], abs=1e-9)
    grid = np.linspace(0, 2 * np.pi, 50)
    assert isf_pulse.fourier_eval(coef, grid) == pytest.approx(synthetic_isf(grid), abs=1e-9)
    assert isf_pulse.fourier_eval(coef, grid, only=2) == pytest.approx(0.2 * np.sin(2 * grid),
                                                                       abs=1e-9)
    assert isf_pulse.fourier_eval(coef, grid, only=0) == pytest.approx(np.full(50, 0.1), abs=1e-9)
    with pytest.raises(ValueError):
        isf_pulse.fourier_fit(theta[:8], synthetic_isf(theta[:8]), 4)


def test_harmonic_weights_give_c_n_squared_over_two():
    """The white weighting: the cycle mean of the m-th harmonic's square at K uniform frozen
    points is c_m^2 / 2, and of the whole ISF c0^2 + sum c_m^2 / 2 (Parseval)."""
    theta = spread_phases()
    coef = isf_pulse.fourier_fit(theta, synthetic_isf(theta), 4)
    frozen = 2 * np.pi * np.arange(16) / 16
    c = isf_pulse.harmonics(coef)
    for m in range(1, 5):
        assert np.mean(isf_pulse.fourier_eval(coef, frozen, only=m) ** 2) == pytest.approx(
            c[m] ** 2 / 2, abs=1e-12)
    whole = np.mean(isf_pulse.fourier_eval(coef, frozen) ** 2)
    assert whole == pytest.approx(c[0] ** 2 + np.sum(c[1:] ** 2) / 2, abs=1e-12)


@pytest.mark.parametrize("rho", [1.0, 0.93, 1.06])
def test_linearity_fit_reads_the_large_pulses_scale(rho):
    theta = spread_phases()
    large = np.arange(16) % 2 == 1
    y = synthetic_isf(theta) * np.where(large, rho, 1.0)
    assert isf_pulse.linearity_fit(theta, y, large, 3) == pytest.approx(rho, abs=2e-3)


def test_tail_isf_angle_from_the_tail_peak_to_the_isf_minimum():
    theta = spread_phases(32)
    a, b = 0.5, 0.3   # ISF zero of the differential charge at a (and a + pi); tail peak at b
    hp = np.sin(theta - a)
    coef_p = isf_pulse.fourier_fit(theta, hp, 4)
    coef_n = isf_pulse.fourier_fit(theta, -hp, 4)
    coef_t = isf_pulse.fourier_fit(theta, 1 + np.cos(2 * (theta - b)), 4)
    assert isf_pulse.tail_isf_angle_deg(coef_p, coef_n, coef_t) == pytest.approx(
        math.degrees(a - b), abs=0.1)
    # 100 degrees apart is -80: both repeat every half cycle
    coef_t = isf_pulse.fourier_fit(theta, 1 + np.cos(2 * (theta - a + math.radians(100))), 4)
    assert isf_pulse.tail_isf_angle_deg(coef_p, coef_n, coef_t) == pytest.approx(-80, abs=0.1)


def test_read_step_on_a_waveform_with_a_known_step_and_a_half_rate_tone():
    """20.4 GHz with a 0.5% tone at 10.2 GHz (52 dB rejection, as the LO's output) that moves
    alternate crossings by about +-25 fs, a phase step of +2 mrad (advance) and a drift of 1 MHz
    a ns, on 0.25 ps steps. At six placements of the step against the crossings, the parity
    average reads it within 2 urad; one parity alone is off by 2 mrad at some of them."""
    f = 20.4e9
    t = np.arange(12e-9, 20e-9, 0.25e-12)
    step = 2e-3
    worst_single = 0.0
    for k in range(6):
        t_imp = 16e-9 + k * 0.37 / f
        phase = 2 * np.pi * f * t + np.pi * 1e15 * (t - 12e-9) ** 2 + np.where(t > t_imp, step, 0)
        v = np.sin(phase) + 0.005 * np.sin(phase / 2 + 0.7)
        assert isf_pulse.read_step(t, v, t_imp, f, 0.15e-9, 1.0e-9, 20) == pytest.approx(
            step, abs=2e-6)
        single = measure.phase_step(t, v, t_imp + 0.425e-9, f, n_fit=20,
                                    guard_periods=0.575e-9 * f)[0]
        worst_single = max(worst_single, abs(single - step))
        no_step = np.sin(phase - np.where(t > t_imp, step, 0)) + 0.005 * np.sin(phase / 2 + 0.7)
        assert abs(isf_pulse.read_step(t, no_step, t_imp, f, 0.15e-9, 1.0e-9, 20)) < 2e-6
    assert worst_single > 1e-3


def test_pulse_times_step_once_around_the_core_cycle():
    f_core = 10.37e9
    times = isf_pulse.pulse_times(f_core, 16e-9, spacing=2.2e-9, k=16)
    frac = (times - times[0]) * f_core % 1.0
    assert frac == pytest.approx(np.arange(16) / 16, abs=1e-6)
    assert np.diff(times) == pytest.approx(np.full(15, (23 + 1 / 16) / f_core), rel=1e-12)


@pytest.mark.parametrize("f_core", [7.5e9, 9.6e9, 10.37e9, 11.5e9])
def test_pulse_spacing_is_the_shortest_that_holds_the_fits(f_core):
    """fit_span: G_AFTER, then the larger of G_BEFORE plus N_FIT output periods and N_FIT + 1
    output periods (1.0 + 0.15 + 12 x 48.2 ps = 1.729 ns at a 10.37 GHz core); the pulses step
    by the shortest (N + 1/K) core periods not below it."""
    span = isf_pulse.fit_span(f_core)
    t_out = 1 / (2 * f_core)
    assert span == pytest.approx(isf_run.G_AFTER + max(isf_run.G_BEFORE + isf_run.N_FIT * t_out,
                                                       (isf_run.N_FIT + 1) * t_out), rel=1e-12)
    times = isf_pulse.pulse_times(f_core, 20e-9, span, isf_run.K)
    step = times[1] - times[0]
    assert span <= step < span + 1 / f_core
    assert (step * f_core) % 1.0 == pytest.approx(1 / isf_run.K, abs=1e-9)
    # the pulse-free run reaches the last pulse's fits with the first pulse at T_FIRST's end
    if f_core >= isf_run.F_OUT_MIN / 2:
        last = (isf_pulse.pulse_times(f_core, isf_run.T_FIRST[1], span, isf_run.K)[-1]
                + isf_run.PULSE / 2)
        assert isf_pulse.pulse_tstop(last, f_core) <= isf_pulse.drift_tstop()


@pytest.mark.parametrize("tau", [0.2e-9, 0.43e-9, isf_run.TAU_MAX])
def test_pulse_plan_holds_five_amplitude_time_constants_and_the_fits(tau):
    """At 10.4 GHz the fits need 1.727 ns: a tau of 0.2 ns leaves the plan at that and G_AFTER;
    0.43 ns sets the spacing to 2.15 ns and starts the after-fits 0.42 ns later, still inside
    the spacing; the pulse-free run holds the plan at F_OUT_MIN and TAU_MAX."""
    f_core = 10.4e9
    spacing, g_after = isf_pulse.pulse_plan(f_core, tau)
    assert spacing == pytest.approx(max(isf_pulse.fit_span(f_core), isf_run.AMP_SPAN * tau),
                                    rel=1e-12)
    assert g_after == pytest.approx(isf_run.G_AFTER + spacing - isf_pulse.fit_span(f_core),
                                    rel=1e-12)
    step = isf_pulse.pulse_times(f_core, 20e-9, spacing, isf_run.K)[1] - 20e-9
    assert step >= isf_run.AMP_SPAN * tau and step >= isf_pulse.fit_span(f_core, g_after=g_after)
    f_min = isf_run.F_OUT_MIN / 2
    spacing, g_after = isf_pulse.pulse_plan(f_min, tau)
    last = (isf_pulse.pulse_times(f_min, isf_run.T_FIRST[1], spacing, isf_run.K)[-1]
            + isf_run.PULSE / 2)
    assert isf_pulse.pulse_tstop(last, f_min, g_after) <= isf_pulse.drift_tstop() + 1e-15


@pytest.mark.parametrize("tau", [0.02e-9, 0.2e-9, 0.4e-9, 0.5e-9])
def test_amplitude_tau_from_a_step_of_the_envelope(tau):
    """A 10.4 GHz core of 1.2 V whose amplitude steps by 7 mV as 1 - exp(-(t - 16 ns) / tau),
    against the same core without the step: (t63 - t10) / 0.895 gives tau; a change within one
    period (20 ps) reads as a fraction of a period, above tau."""
    t = np.arange(0, 24e-9, 1e-12)
    ref = 1.2 * np.sin(2 * np.pi * 10.4e9 * t)
    amp = 1.2 + 0.007 * (1 - np.exp(-np.maximum(t - 16e-9, 0) / tau))
    got = isf_pulse.amplitude_tau(t, amp * np.sin(2 * np.pi * 10.4e9 * t), t, ref, 16e-9, 10.4e9)
    if tau > 1 / 10.4e9:
        assert got == pytest.approx(tau, rel=0.05)
    else:
        assert tau < got < 1.5 / 10.4e9
    # no step: no reading
    assert math.isnan(isf_pulse.amplitude_tau(t, ref, t, ref, 16e-9, 10.4e9))



def test_pwl_pulses_carry_their_charges():
    text = isf_run.pwl_pulses([1e-9, 3e-9], [2e-15, 4e-15], width=2e-12)
    pts = np.array(text[4:-1].split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(pts[:, 0]) > 0)
    charge = np.sum(0.5 * (pts[1:, 1] + pts[:-1, 1]) * np.diff(pts[:, 0]))
    assert charge == pytest.approx(6e-15, rel=1e-6)


def test_dbc_and_window_mean():
    assert isf_noise.dbc(2e-10) == pytest.approx(-100.0)
    assert isf_noise.dbc(0.0) == -math.inf
    t = np.linspace(0, 2e-9, 20001)
    v = 0.85 + 0.4 * np.sin(2 * np.pi * 10.37e9 * t + 0.3) + 0.1 * np.cos(2 * np.pi * 20.74e9 * t)
    # 1.03 ns holds 10.68 periods: the part period leaves a residue of mV in the plain mean,
    # none in the mean over the whole periods that end the window
    plain = isf_pulse.window_mean(t, v, 0.5e-9, 1.53e-9)
    assert abs(plain - 0.85) > 1e-3
    assert isf_pulse.window_mean(t, v, 0.5e-9, 1.53e-9, 10.37e9) == pytest.approx(0.85, abs=2e-5)
    with pytest.raises(ValueError):
        isf_pulse.window_mean(t, v, 0.5e-9, 2.5e-9)


def test_device_totals_and_groups():
    names = ["frequency", "onoise_spectrum", "onoise_r.xdut.xli.r1", "onoise_r.xdut.xli.r1_thermal",
             "onoise_r.xdut.xli.r1_1overf", "onoise_n.xdut.xcore.xoi_xm1.nsg13_lv_nmos",
             "onoise_n.xdut.xcore.xoi_xm1.nsg13_lv_nmos_flicker",
             "onoise_n.xdut.xcore.xoi_xm1.nsg13_lv_nmos_flicker#2",
             "onoise_n.xdut.xbias.xid_n.nsg13_lv_nmos"]
    totals, gens = isf_noise.device_totals(names)
    assert totals == ["onoise_r.xdut.xli.r1", "onoise_n.xdut.xcore.xoi_xm1.nsg13_lv_nmos",
                      "onoise_n.xdut.xbias.xid_n.nsg13_lv_nmos"]
    assert len(gens) == 4
    assert isf_noise.group_of(totals[0], isf_noise.RF_GROUPS)[0] == "tank"
    assert isf_noise.group_of(totals[1], isf_noise.RF_GROUPS)[0] == "pair"
    assert isf_noise.group_of("onoise_n.xdut.xcore.xc_xmc2.nsg13_lv_nmos",
                              isf_noise.RF_GROUPS)[2] == "full_2f0"
    assert isf_noise.group_of("onoise_n.xdut.xcore.xoq_xrgn.nr1",
                              isf_noise.RF_GROUPS)[0] == "var_rf"
    assert isf_noise.group_of("onoise_n.xdut.xbias.xrf.nr1", isf_noise.TAIL_GROUPS)[0] == "vbt"
    assert isf_noise.group_of(totals[1], isf_noise.TAIL_GROUPS) is None
    # pp_bias's other devices are read through VBC and VB_VAR, not on the tail current
    assert isf_noise.group_of(totals[2], isf_noise.TAIL_GROUPS) is None
    assert isf_noise.group_of(totals[2], isf_noise.BIAS_GROUPS)[0] == "vbc"
    assert isf_noise.group_of("onoise_n.xdut.xbias.xmv2.nsg13_lv_nmos",
                              isf_noise.BIAS_GROUPS)[0] == "vbvar"
    assert isf_noise.group_of("onoise_n.xdut.xbias.xrf2.nr1", isf_noise.BIAS_GROUPS)[0] == "vbvar"
    assert isf_noise.group_of("onoise_n.xdut.xbias.xrf.nr1", isf_noise.BIAS_GROUPS)[0] == "vbt"
    # the tail source, whatever pp_couple draws it with (Rs in the first cut, MT after), and Rb
    for dev in ("xmt.nsg13_lv_nmos", "xrs1.nr1", "xrb1.nr1"):
        assert isf_noise.group_of(f"onoise_n.xdut.xcore.xc_{dev}",
                                  isf_noise.TAIL_GROUPS)[0] == "tail_other"
    assert isf_noise.group_of("onoise_n.xdut.xcore.xc_xmc1.nsg13_lv_nmos_flicker",
                              isf_noise.TAIL_GROUPS)[0] == "mc_flicker"


def test_inner_nodes_are_read_from_the_netlist():
    """The nodes of pp_core's flat netlist that belong to XC, XOI and XOQ and are not ports: a
    continuation line, comments, 'key=value' parameters and a two-node wire capacitor are
    read as SPICE reads them."""
    core = """* pp_core: a test netlist, flat as an extraction
.subckt pp_core VDD VSS VT VB_VAR IP IN QP QN X Y VBT VBC
xc_xmc1 X xc_g1 xc_s VSS sg13_lv_nmos w=200u l=0.13u ng=80
xc_xmc2 Y xc_g2
+ xc_s VSS sg13_lv_nmos w=200u l=0.13u ng=80
xc_xrb1 xc_g1 VBC VSS rppd w=2u l=3.8u $ 500 ohm
xc_xmt xc_s VBT VSS VSS sg13_lv_nmos w=400u l=0.26u ng=40
xoi_xm1 IP IN X VSS sg13_lv_nmos w=50u l=0.13u ng=20
xoi_xcp IP xoi_gp cap_cmim w=18u l=18u
xoi_xcn IN xoi_gn cap_cmim w=18u l=18u
xoq_xcp QP xoq_gp cap_cmim w=18u l=18u
xoq_xcn QN xoq_gn cap_cmim w=18u l=18u
xbi_xu0_xs xbi_xu0_a B0 xbi_xu0_b VSS sg13_lv_nmos w=20.8u l=0.13u ng=8
Cw12 xoi_gn VSS 3f
.ends pp_core
"""
    assert isf_noise.inner_nodes(core) == [
        "xcore.xc_g1", "xcore.xc_g2", "xcore.xc_s", "xcore.xoi_gn", "xcore.xoi_gp",
        "xcore.xoq_gn", "xcore.xoq_gp"]
    with pytest.raises(isf_run.IsfError):
        isf_noise.inner_nodes(core.replace("xoq_gp", "net_1"))      # a varactor gate missing


def write_noise_raw(path, names, values, title="isf tag=case"):
    head = ["Title: " + title, "Date: synthetic", "Command: tests/test_isf.py",
            "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    head += [f"\t{k}\t{n}\t{'frequency' if k == 0 else 'voltage-density'}"
             for k, n in enumerate(names)]
    data = np.asarray(values, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data)


def test_noise_raw_with_repeated_names_is_read_and_checked(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_m1", "onoise_m1_flicker", "onoise_m1_flicker"]
    path = tmp_path / "n.raw"
    write_noise_raw(path, names, [[1e6, 3e-9, 2e-9, 1e-9, 0.0]])
    raw = isf_noise.read_noise(str(path), "case", [1e6])
    assert raw["onoise_m1_flicker"][0] == 1e-9 and raw["onoise_m1_flicker#2"][0] == 0.0
    with pytest.raises(RawError):
        isf_noise.read_noise(str(path), "other", [1e6])          # another run's tag
    with pytest.raises(RawError):
        isf_noise.read_noise(str(path), "case", [2e6])           # another frequency
    short = tmp_path / "short.raw"
    short.write_bytes(path.read_bytes()[:-8])              # truncated
    with pytest.raises(RawError):
        isf_noise.read_noise(str(short), "case", [1e6])
    with pytest.raises(RawError):
        isf_noise.read_noise(str(tmp_path / "missing.raw"), "case", [1e6])


def test_pooled_linearity_fit_over_several_nodes():
    theta = [spread_phases(16, seed) for seed in (1, 2, 3)]
    large = np.arange(16) % 2 == 1
    y = [synthetic_isf(th + k) * (1 + 0.5 * k) * np.where(large, 0.97, 1.0)
         for k, th in enumerate(theta)]
    assert isf_pulse.linearity_fit(theta, y, large, 3) == pytest.approx(0.97, abs=2e-3)


def test_first_pulse_waits_for_the_frequency_to_settle(monkeypatch):
    """A 10 GHz core whose frequency settles as 1e-3 exp(-t / 4 ns): its change over a ns falls
    below FREQ_TOL = 30 ppm (a ns apart: 1e-3 (exp(1/4) - 1) exp(-t / 4 ns)) at 10 ns."""
    monkeypatch.setattr(isf_pulse, "T_FIRST", (3e-9, 15e-9))
    t = np.arange(0, 20e-9, 1e-12)
    f = 10e9 * (1 - 1e-3 * np.exp(-t / 4e-9))
    v = np.sin(2 * np.pi * np.cumsum(f) * 1e-12)
    t0 = isf_pulse.first_pulse(t, v, 10e9)
    assert t0 == pytest.approx(10e-9, abs=1e-15)
    monkeypatch.setattr(isf_pulse, "T_FIRST", (3e-9, 5e-9))
    with pytest.raises(isf_run.IsfError):
        isf_pulse.first_pulse(t, v, 10e9)


def test_settled_sensitivities_from_steps_of_known_size():
    """Sines of known frequency: the pulse-free run at 21 GHz; the push run 12 MHz lower from
    STEP_START (13 MHz lower over the read window, 12 over the check window: an unsettled
    reading); the VBC run 10 MHz lower with VBC 14 mV higher. The pushing is the read window's
    change over DI_S / 2, K_vbc its change over VBC's, settle_pct the larger change from the
    read to the check window."""
    t = np.arange(0, isf_run.step_tstop() + 1e-12, 1e-12)
    t0, read, check = isf_run.STEP_START, isf_run.STEP_READ, isf_run.STEP_CHECK
    def run(f_read, f_check, vbc=0.0):
        # frequency f_read up to the middle of the two windows, then f_check
        t_mid = t0 + (read[1] + check[0]) / 2
        f = np.where(t < t_mid, 21e9 + f_read, 21e9 + f_check)
        ph = 2 * np.pi * np.concatenate([[0], np.cumsum(f[1:] * np.diff(t))])
        v = 0.1 * np.sin(ph)
        return {"time": t, "v(outp)": v, "v(outn)": -v, "v(vbc)": 0.8 + vbc + 0 * t}
    drift = run(0, 0)
    push = run(-13e6, -12e6)
    vbc = run(-10e6, -10e6, vbc=14e-3)
    pushing, k_vbc, settle, note = isf_noise.settled_sensitivities(push, vbc, drift, 10.5e9)
    assert pushing == pytest.approx(-13e6 / (isf_run.DI_S / 2), rel=1e-3)
    assert k_vbc == pytest.approx(-10e6 / 14e-3, rel=1e-3)
    assert settle == pytest.approx(100 * (13 / 12 - 1), rel=1e-2)
    assert "uA drawn at S" in note


def test_step_sources_are_ramps_at_step_start():
    """The push run draws DI_S from S to ground, the VBC run drives DI_VBC into VBC."""
    push, vbc = isf_noise.step_extra("push"), isf_noise.step_extra("vbc")
    assert push.startswith(f"ISS xdut.{isf_run.NODE_S} 0 pwl(0 0 2.00000e-08 0 ")
    assert push.rstrip().endswith(f"{isf_run.DI_S:.5e})")
    assert vbc.startswith("ISC 0 xdut.vbc pwl(0 0 2.00000e-08 0 ")
    with pytest.raises(ValueError):
        isf_noise.step_extra("vbt")
