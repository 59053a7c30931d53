"""isf_pulse: the impulse sensitivity function (part 1 of pushpush/isf.py's docstring): the core
phase, the Fourier fits of the ISF and its linearity, the phase-step and window readers, the
pulse plan and the stop times it sets, the settling check, the six pulse runs and their reading,
and the tail's angle against the ISF."""
import math
import os

import numpy as np
from scipy.optimize import minimize_scalar

from pushpush import measure
from pushpush.isf_run import (AMP_SPAN, CORE_NODES, CORE_OF, F_OUT_MIN, FREQ_TOL, G_AFTER, G_BEFORE,
                              K, M_ISF, M_LIN, N_FIT, NODES, PULSE, Q_LARGE, Q_SMALL, SETTLE_TOL,
                              T_FIRST, TAU_MAX, IsfError, core_v, out_v, pwl_pulses, read_tran,
                              transient_deck)


# ---------------------------------------------------------------------------------------------
# Pure functions (tests/test_isf.py)

def core_phase(crossings, t):
    """Phase in radians, in [0, 2 pi), of times t on the cycle whose rising zero crossings are
    `crossings`: 0 at a crossing, linear in time to the next one. NaN outside them."""
    t = np.asarray(t, dtype=float)
    k = np.searchsorted(crossings, t, side="right") - 1
    ok = (k >= 0) & (k < len(crossings) - 1)
    kc = np.clip(k, 0, len(crossings) - 2)
    frac = (t - crossings[kc]) / (crossings[kc + 1] - crossings[kc])
    return np.where(ok, 2 * np.pi * frac, np.nan)


def _basis(theta, m):
    theta = np.asarray(theta, dtype=float)
    cols = [np.ones_like(theta)]
    for n in range(1, m + 1):
        cols += [np.cos(n * theta), np.sin(n * theta)]
    return np.column_stack(cols)


def fourier_fit(theta, y, m):
    """Least-squares coefficients [a0, a1, b1, ..., am, bm] of y = a0 + sum a_n cos + b_n sin."""
    if len(theta) < 2 * m + 1:
        raise ValueError(f"fourier_fit: {len(theta)} points for {2 * m + 1} coefficients")
    return np.linalg.lstsq(_basis(theta, m), np.asarray(y, dtype=float), rcond=None)[0]


def fourier_eval(coef, theta, only=None):
    """The series at theta; with only=m, its m-th harmonic alone (m = 0: the mean)."""
    m = (len(coef) - 1) // 2
    b = _basis(theta, m)
    if only is None:
        return b @ coef
    keep = [0] if only == 0 else [2 * only - 1, 2 * only]
    return b[:, keep] @ coef[keep]


def harmonics(coef):
    """[c0, c1, ..., cm]: the mean, then each harmonic's amplitude hypot(a_n, b_n)."""
    return np.array([coef[0]] + [math.hypot(coef[2 * n - 1], coef[2 * n])
                                 for n in range(1, (len(coef) - 1) // 2 + 1)])


def linearity_fit(theta, y, large, m):
    """Scale rho of the large pulses' step per charge against the small ones' at equal phase:
    y_k = s_k h(theta_k), s = 1 (small) or rho (large), h a series of m harmonics, in least
    squares over h and rho. theta and y may be lists of arrays, one per node, each with its own
    h and one rho for all (pooled). Returns rho (1 = linear)."""
    if not isinstance(theta, list):
        theta, y = [theta], [y]
    large = np.asarray(large, bool)
    sets = [(_basis(th, m), np.asarray(yy, dtype=float)) for th, yy in zip(theta, y)]

    def cost(rho):
        s = np.where(large, rho, 1.0)
        total = 0.0
        for b, yy in sets:
            coef = np.linalg.lstsq(b * s[:, None], yy, rcond=None)[0]
            total += float(np.sum((yy - s * (b @ coef)) ** 2))
        return total

    res = minimize_scalar(cost, bounds=(0.25, 4.0), method="bounded",
                          options={"xatol": 1e-6})
    return float(res.x)


def tail_isf_angle_deg(coef_p, coef_n, coef_tail):
    """Core-cycle degrees from the tail current's peak to the smallest |h_P - h_N| (the ISF of
    a differential charge into the core), wrapped to (-90, 90]: both repeat every half cycle.
    Positive: the ISF minimum comes after the tail peak."""
    grid = np.linspace(0, 2 * np.pi, 7200, endpoint=False)
    diff = np.abs(fourier_eval(coef_p, grid) - fourier_eval(coef_n, grid))
    tail = fourier_eval(coef_tail, grid)
    d = math.degrees(grid[np.argmin(diff)] - grid[np.argmax(tail)])
    d = (d + 90.0) % 180.0 - 90.0
    return 90.0 if d == -90.0 else d


def window_mean(t, v, t0, t1, f_hz=None):
    """Time average of v over [t0, t1] (trapezoids on the samples, end points interpolated);
    with f_hz, over the whole periods of f_hz that end the window, so that a swing at f_hz
    and its harmonics leaves no part-period residue in the mean."""
    if t0 < t[0] or t1 > t[-1] + 1e-15:
        raise ValueError(f"window {t0 * 1e9:.4g} to {t1 * 1e9:.4g} ns outside the run")
    if f_hz is not None:
        t0 = t1 - math.floor((t1 - t0) * f_hz + 1e-9) / f_hz
    inside = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inside], [t1]])
    vw = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]])
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (t1 - t0))


def window_frequency(t, v, t0, t1):
    """Zero-crossing frequency of v in Hz over [t0, t1] (measure.frequency_ghz on that window)."""
    if t0 < t[0] or t1 > t[-1] + 1e-15:
        raise ValueError(f"window {t0 * 1e9:.4g} to {t1 * 1e9:.4g} ns outside the run")
    keep = t <= t1
    f = measure.frequency_ghz(t[keep], v[keep], window_ns=(t1 - t0) * 1e9)
    return f * 1e9


def read_step(t, v, t_imp, f_hz, g_before=G_BEFORE, g_after=G_AFTER, n_fit=N_FIT):
    """Phase step of v (rad of its f tone) at t_imp, from measure.phase_step with fits ending
    g_before before and starting g_after after t_imp, averaged over the two parities of the
    crossings (the windows moved by one period): a tone at f/2 moves alternate crossings by
    +-d, which biases a line fitted to an even count of them; the two parities' biases are
    opposite. Raises ValueError where phase_step can't read."""
    period = 1 / f_hz
    guard = (g_after + g_before) / 2 / period
    centre = t_imp + (g_after - g_before) / 2
    steps = [measure.phase_step(t, v, centre + p * period, f_hz, n_fit=n_fit,
                                guard_periods=guard)[0] for p in (0, 1)]
    return float(np.mean(steps))


def fit_span(f_core, g_before=G_BEFORE, g_after=G_AFTER, n_fit=N_FIT):
    """Shortest pulse spacing that holds read_step's windows at an output of 2 f_core: the
    after-fit of both parities ends before the next pulse, whose before-fit starts after this
    pulse's settling (G_AFTER)."""
    t_out = 1 / (2 * f_core)
    return g_after + max(g_before + n_fit * t_out, (n_fit + 1) * t_out)


def pulse_plan(f_core, tau):
    """(shortest spacing, delay of the after-fits) for a core at f_core whose amplitude time
    constant is tau: the spacing holds the fits (fit_span) and AMP_SPAN tau; where AMP_SPAN tau
    sets it, the after-fits start later by the room that leaves, so that they read the step
    as far from the pulse as the spacing allows."""
    extra = max(0.0, AMP_SPAN * tau - fit_span(f_core))
    return fit_span(f_core) + extra, G_AFTER + extra


def pulse_times(f_core, t_start, spacing, k=K):
    """Pulse instants: spaced by (N + 1/k) core periods, the shortest such step not below
    spacing, so that k pulses step once around the core's cycle."""
    period = 1 / f_core
    step = (math.ceil(spacing / period - 1 / k - 1e-9) + 1 / k) * period
    return t_start + step * np.arange(k)


def amplitude_tau(t_s, v_s, t_r, v_r, t_step, f_hz):
    """Amplitude time constant from a step: the envelope of v_s (a run with a small step of the
    core current at t_step) less that of v_r (the same run without it), one value a period of
    f_hz from t = 0 in both; its change reaches 10% and 63% of its mean over [t_step + 1.5 ns,
    t_step + 2.5 ns] at t10 and t63 (interpolated between periods, from the last period before
    the step: a change within one period reads as a fraction of one), and an exponential
    approach gives tau = (t63 - t10) / (ln(1 / 0.37) - ln(1 / 0.9)). NaN where the envelopes
    give no reading."""
    tm, a_s = measure.envelope(t_s, v_s, f_hz)
    tr, a_r = measure.envelope(t_r, v_r, f_hz)
    n = min(len(tm), len(tr))
    tm, d = tm[:n], a_s[:n] - a_r[:n]
    ref = d[(tm >= t_step + 1.5e-9) & (tm <= t_step + 2.5e-9)]
    if not len(ref) or ref.mean() == 0:
        return math.nan
    d = d / ref.mean()
    after = tm >= t_step - 1 / f_hz            # from the last whole period before the step
    tm, d = tm[after], d[after]
    times = []
    for level in (0.1, 1 - math.exp(-1)):
        k = int(np.argmax(d >= level))
        if k == 0 or d[k] < level:
            return math.nan
        times.append(tm[k - 1] + (tm[k] - tm[k - 1]) * (level - d[k - 1]) / (d[k] - d[k - 1]))
    return (times[1] - times[0]) / (1 - math.log(1 / 0.9))


# ---------------------------------------------------------------------------------------------
# Stop times

def drift_tstop():
    """Stop time of the pulse-free run: the last pulse's fits with the first pulse at the end of
    T_FIRST, the output down to F_OUT_MIN and the amplitude time constant up to TAU_MAX (a step
    of at most pulse_plan's spacing and one core period)."""
    f_min = F_OUT_MIN / 2
    spacing, g_after = pulse_plan(f_min, TAU_MAX)
    return pulse_tstop(T_FIRST[1] + (K - 1) * (spacing + 1 / f_min) + PULSE / 2, f_min, g_after)


def pulse_tstop(t_last, f_core, g_after=G_AFTER):
    """Stop time of a pulse run: the last pulse's after-fit, both parities, and 0.1 ns."""
    return t_last + g_after + (N_FIT + 2) / (2 * f_core) + 0.1e-9


# ---------------------------------------------------------------------------------------------
# The pulse runs and their reading

def settled(t, v, f_hz, t0):
    """Relative change of the envelope of v, and of its zero-crossing frequency, between
    [t0 - 2 ns, t0 - 1 ns] and [t0 - 1 ns, t0]."""
    tm, amp = measure.envelope(t, v, f_hz)
    a = amp[(tm >= t0 - 2e-9) & (tm < t0 - 1e-9)]
    b = amp[(tm >= t0 - 1e-9) & (tm < t0)]
    if not len(a) or not len(b):
        return math.nan, math.nan
    fa = window_frequency(t, v, t0 - 2e-9, t0 - 1e-9)
    fb = window_frequency(t, v, t0 - 1e-9, t0)
    return abs(b.mean() - a.mean()) / b.mean(), abs(fb - fa) / fb


def check_settled(name, t, v, f_hz, t0):
    env, freq = settled(t, v, f_hz, t0)
    if not (env <= SETTLE_TOL and freq <= FREQ_TOL):
        raise IsfError(f"{name}: not settled at the first pulse: envelope {100 * env:.3g}% and "
                       f"frequency {1e6 * freq:.3g} ppm over the last ns (allowed "
                       f"{100 * SETTLE_TOL:.3g}% and {1e6 * FREQ_TOL:.3g} ppm)")


def first_pulse(t, v, f_hz):
    """The first whole ns in T_FIRST at which v (a core's waveform) has settled."""
    for t0 in np.arange(T_FIRST[0], T_FIRST[1] + 1e-12, 1e-9):
        env, freq = settled(t, v, f_hz, t0)
        if env <= SETTLE_TOL and freq <= FREQ_TOL:
            return float(np.round(t0, 13))
    raise IsfError(f"the pulse-free run has not settled by {T_FIRST[1] * 1e9:.3g} ns: envelope "
                   f"{100 * env:.3g}% and frequency {1e6 * freq:.3g} ppm over the last ns "
                   f"(allowed {100 * SETTLE_TOL:.3g}% and {1e6 * FREQ_TOL:.3g} ppm)")


def pulse_runs(run, head, f_core, t_start, spacing, g_after):
    """Stage 2: the six pulse runs, at once (PULSE_WORKERS). Returns (futures, pulse centres,
    charges, stop time)."""
    need = fit_span(f_core, g_after=g_after)
    times = pulse_times(f_core, t_start, spacing, K)
    charges = np.where(np.arange(K) % 2 == 0, Q_SMALL, Q_LARGE)
    tstop = pulse_tstop(times[-1] + PULSE / 2, f_core, g_after)
    if times[1] - times[0] < need or tstop > drift_tstop():
        raise IsfError(f"pulse spacing {(times[1] - times[0]) * 1e9:.4g} ns does not hold the "
                       f"fit windows ({need * 1e9:.4g} ns) before the stop time at "
                       f"{f_core / 1e9:.4g} GHz")
    pulses = pwl_pulses(times, charges)
    futures = {}
    for n in NODES:
        p, q = CORE_NODES[CORE_OF[n]]
        name = f"isf_{n}"
        futures[n] = run.submit(name, transient_deck(
            name, head, tstop, f"IPULSE 0 xdut.{n} {pulses}\n",
            ["v(outp)", "v(outn)", f"v(xdut.{p})", f"v(xdut.{q})"]), wide=True)
    return futures, times + PULSE / 2, charges, tstop


def read_isf(work, t_imp, charges, f_core, tstop, t_start, g_after):
    """ISF of every node: {node: (coefficients, linearity, steps, phases, fit residual rms)}."""
    res = {}
    for n in NODES:
        raw = read_tran(os.path.join(work, f"isf_{n}"), f"isf_{n}", tstop)
        t, out, core = raw["time"], out_v(raw), core_v(raw, CORE_OF[n])
        check_settled(f"isf_{n}", t, core, f_core, t_start)
        f_out = window_frequency(t, out, t_start - 2e-9, t_start)
        theta = core_phase(measure._rising_crossings(t, core), t_imp)
        if np.any(~np.isfinite(theta)):
            raise IsfError(f"isf_{n}: no core phase at some pulse")
        steps = np.array([read_step(t, out, ti, f_out, g_after=g_after) for ti in t_imp])
        y = steps / charges
        coef = fourier_fit(theta, y, M_ISF)
        rho = linearity_fit(theta, y, charges == Q_LARGE, M_LIN)
        resid = float(np.sqrt(np.mean((y - fourier_eval(coef, theta)) ** 2)))
        res[n] = (coef, rho, steps, theta, resid)
    return res


def h_at(coefs, n, theta, only=None):
    return float(fourier_eval(coefs[n], np.array([theta]), only)[0])


def tail_angle(drift, coefs, tail_probe, t_start):
    """tail_isf_deg over three ns from the first pulse's instant in the pulse-free run, and what
    it read."""
    t = drift["time"]
    win = (t >= t_start) & (t <= t_start + 3e-9)
    theta = core_phase(measure._rising_crossings(t, core_v(drift, "i")), t[win])
    if tail_probe:
        key = [k for k in drift if "xmc1" in k and "[ids]" in k]
        if len(key) != 1:
            raise IsfError("the pulse-free run lacks Mc1's drain current")
        sig, what = drift[key[0]][win], "Mc1's channel current (ids)"
    else:
        sig = (drift["v(xcore.xc_g1)"] - drift["v(xcore.xc_s)"])[win]
        what = "a proxy, Mc1's gate-source voltage (no XMC1 in the netlist)"
    good = np.isfinite(theta)
    coef = fourier_fit(theta[good], sig[good], M_ISF)
    return tail_isf_angle_deg(coefs["ip"], coefs["in"], coef), what
