"""isf: the phase-noise estimate of the LO at 1 MHz from its 20 GHz output (make isf; R4, R9).

    python3 -m pushpush.isf [--corner tt] [--vdd V] [--temp T]

Inside `signoff run` or `signoff sim` the corner comes from signoff's environment
(sim.command_setup) and the flags do nothing. Mid band throughout: B = 3, R from
spice/band_table.spice (1 at B = 3), VT = 0.54 V, iref and VDD from the header, 20 fF on each
output, EN rising at 0.2 ns as in benches/osc.sp.

ngspice has no phase-noise analysis; this estimate joins three kinds of simulation, all run here:

1. Impulse sensitivity function (ISF), one transient per tank node IP, IN, QP, QN, X, Y, the six
   at once. From the first whole ns in T_FIRST at which the pulse-free run has settled (envelope
   and frequency) K = 12 current pulses of 2 ps, alternately Q_SMALL and Q_LARGE, are spaced by
   an integer number of core periods plus 1/K of one, so that they fall at K phases spread over
   the 10 GHz core's cycle: the shortest such spacing that holds the fits below (fit_span, 1.74 ns
   at tt in the first cut) and at least AMP_SPAN amplitude time constants (pulse_plan), read
   on the envelope's response to the sensitivity run's tail step, less the pulse-free run's
   (amplitude_tau, printed as amp_tau_ns; part 3). Each phase step is read on OUTP - OUTN
   with measure.phase_step (straight-line fits of N_FIT zero-crossing times before and after
   the pulse, read midway, so that a linear drift of frequency cancels), averaged over the two
   parities of the 20 GHz crossings (the 10 GHz leakage moves alternate crossings in opposite
   directions). The fits start G_AFTER after a pulse, or later where the amplitude time
   constant sets the spacing: the I-Q locking mode relaxes in about 0.2 ns, and the step read
   on the output still grows by about 10% from 0.3 to 1 ns after a pulse (first cut, tt). So the
   ISF h(theta) is in radians of the 20 GHz output per coulomb, theta being the phase of the
   node's own core (I for IP, IN, X; Q for QP, QN, Y) from its rising differential zero crossing.
   It is fitted as h = a0 + sum_m (a_m cos m theta + b_m sin m theta), m <= M_ISF; c0 = a0 and
   c_m = hypot(a_m, b_m). The two sizes give the linearity ratio isf_linearity: the step per
   charge of the large pulses over the small ones' at equal phase, one scale fitted for all six
   nodes (each with its own series; each node's alone as isf_linearity_NODE). One run with no
   pulses, read at the same instants, bounds the numerical drift (isf_drift_rad); it runs first,
   beside the sensitivity run and the DC .noise (part 3), and its core frequency before the
   first pulse schedules the pulses.
   Seeded start-up noise: osc.sp's trrandom currents, gated off at T_NOISE_OFF so that they
   do not move the phase during the readings (the draws still come from signoff's seed).
2. RF (white) sources: .noise at K_FR frozen points of one core cycle of the pulse-free run.
   At each point the six tank and common nodes are held by ideal sources at their voltages of
   that instant (each source's current is the Norton noise current into that node), and the
   inner nodes behind capacitors (varactor gates, Mc gates and sources) are biased through 1 H
   at theirs, free at every frequency of interest. One noise output is the ISF-weighted sum
   sum_n h_n(theta_k) i_n of the six currents: its density is that of d(phase)/dt, with the
   correlation of a device between two nodes kept. Transistors of the pairs and Mc, whose noise
   follows the cycle, are read on the full ISF (cyclostationary white noise: the cycle mean of
   the frozen density; pairs at f0, Mc at 2 f0 where the X/Y ISF lives). Every other device is
   taken as stationary and read on each harmonic's weights alone at its own frequency m f0,
   m = 1..M_ISF: sum_m c_m^2 / 2 S(m f0). The m = 0 (baseband) term of those is left to part 3.
3. Low-frequency sources at FM = 1 MHz, weighted by sensitivities measured in one transient
   with steps from SENS_START, each against the pulse-free run at the same windows (the bias
   settling cancels): a 1% step of both tail currents (current sinks at X and Y, each 1% of
   post.CORE_CURRENT_A, a core's design current: pushing), a VB_VAR step (all four varactor
   gates, precharged) and a step of one gate (GP of core I, the DC fed through its resistor
   and taken back from VB_VAR). The frequency is read against the
   window-mean voltage of the gates (quasi-static).
   - tail current (pp_bias, Rb, Mc, and pp_couple's other devices: the tail source): noise output
     i(X) + i(Y) of the frozen points at FM, each generator averaged over the cycle in
     amplitude (a slow source through a periodic gain), weighted by half the pushing per tail;
     the mirror's part, common to both tails, adds in amplitude by construction.
   - VB_VAR (pp_bias's varactor bias and its filter) and the four 5 kOhm gate resistors: .noise
     of the DC operating point at v(vb_var) and at each gate, weighted by K_vbvar and K_gate.
   - flicker of the pair transistors: the frozen points' ISF-weighted output at FM, averaged
     over the cycle in amplitude with the sign of the ISF (the c0 of the effective ISF).
   S_phi = S_f / FM^2 for a frequency source, S_(dphi/dt) / (2 pi FM)^2 for a phase-rate one,
   and L(1 MHz) = 10 log10(S_phi / 2), per source and in total.

Prints, 'name = value' one a line: pn_1mhz_dbc, pn_white_dbc, pn_lowf_dbc, share_GROUP_dbc for
each source group (RF_GROUPS and the low-frequency ones), pushing_mhz_per_ma (output frequency
change per mA more in each tail, both tails), kvbvar_ghz_per_v, kgate_ghz_per_v, tail_isf_deg,
isf_linearity, isf_drift_rad, f_ghz, amp_tau_ns, pulse_spacing_ns, and each node's harmonics
isf_cM_NODE_rad_per_pc; comment lines ('* ') say what was read and how well, and the wall and
CPU time of each stage.

The chain, in three stages: the pulse-free run, the sensitivity run and the DC .noise
(WORKERS = 3 at once); the six pulse runs at once (PULSE_WORKERS = 6, nothing else running);
the K_FR frozen points (WORKERS). doc/notes/isf-chain.md gives its times before and after the
shorter chain.

Approximations (each is the estimate's, and is why it is labelled one):
- The ISF is read at K phases and fitted to M_ISF harmonics; each reading carries about 0.3 to
  0.8 mrad of numerical wander (isf_drift_rad bounds it) against steps of about 2 mrad rms, a
  few percent of c1 after the fit.
- Frozen points are quasi-static: each device's noise at its instantaneous bias. The bank
  switches' inner nodes and the buffers' gates sit at their DC operating point there.
- Stationary devices take real harmonic weights, so a device between two nodes keeps its
  correlation only as far as its transfers to both are in phase; their m = 0 term is left out.
- Mc is read on the full ISF at 2 f0, as if its source network did not depend on frequency.
- One pushing for both tails, and K_gate measured on GP of core I for all four gates (the cores
  are symmetric without mismatch). The part of a gate resistor's noise that reaches the other
  gates through VB_VAR, and the mirror gate's noise that reaches both VBT and VB_VAR, are left
  out of the correlations.
- The VB_VAR and gate densities are those of the DC operating point; the tail's are the cycle
  average of the frozen points.

Every figure comes from this run's simulations; a failed simulation, a raw file that is not
complete, a failed reading or a NaN makes the command print why and exit non-zero.
"""
import argparse
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import minimize_scalar

from pushpush import measure, sim
from pushpush.post import CORE_CURRENT_A

WORKERS = 3             # ngspice processes at once (one thread each), every stage but the next
PULSE_WORKERS = 6       # the six pulse runs, at once, with nothing else of this bench running
CODE, VT = 3, 0.54      # mid band; the resonator code from spice/band_table.spice
NODES = ["ip", "in", "qp", "qn", "x", "y"]
CORE_OF = {"ip": "i", "in": "i", "x": "i", "qp": "q", "qn": "q", "y": "q"}
CORE_NODES = {"i": ("ip", "in"), "q": ("qp", "qn")}
K = 12                  # pulses a node: 6 of each size, 9 coefficients of the M_ISF fit, 3 to spare
T_FIRST = (20e-9, 34e-9)  # first pulse: the first whole ns in this span at which the pulse-free
                        # run has settled (start-up, quadrature pull-in, the fast-start's end at
                        # 12 ns and the frequency's settling after it: 20 ns at tt, 30 at ss_hot).
                        # Not earlier: at tt the drift read at 16 to 19 ns is 1.3 to 1.4 mrad,
                        # against 0.5 to 0.8 mrad from 20 ns (doc/notes/isf-chain.md)
F_OUT_MIN = 15e9        # lowest output frequency the pulse-free run's length allows for
T_NOISE_OFF = 8e-9      # start-up noise gated off here
PULSE = 2e-12           # triangular current pulse, base width
Q_SMALL, Q_LARGE = 2e-15, 4e-15   # about 0.5% and 1% of a tank node's 0.4 pC charge swing
G_BEFORE, G_AFTER, N_FIT = 0.15e-9, 1.0e-9, 12   # phase-step fit windows: the output's step
                        # still creeps by about 10% over 0.3 to 1 ns after a pulse at tt (the I-Q
                        # mode), so the after-fit starts at 1 ns; 12 crossings (0.58 ns) a fit
                        # leave the ISF fit residual no larger than 20 did
AMP_SPAN = 5            # amplitude time constants the spacing holds at least (architecture)
TAU_MAX = 0.5e-9        # largest amplitude time constant the pulse-free run's length allows for
M_ISF, M_LIN = 4, 3     # harmonics of the ISF fit and of the linearity fit
K_FR = 16               # frozen points of the cycle for the RF .noise
FM = 1e6                # offset frequency
TSTEP = 1e-12           # transient step and maximum step
ISIG = 5.3e-6           # start-up noise as benches/osc.sp: 4kT/300 ohm white to 1/(2 x 1 ps)
SETTLE_TOL = 0.005      # envelope change allowed between the two 1 ns windows before it
FREQ_TOL = 3e-5         # and frequency change (a curving drift biases the phase steps)
# Sensitivity run: three steps from SENS_START, 3 ns apart (_t_steps), each read over [t + 1 ns,
# t + 3 ns] against the window before it, [SENS_START - 2 ns, SENS_START] before the first. It is
# read against the pulse-free run at the same windows, so it need not wait for the settling.
SENS_START = 16e-9
DI_TAIL = 0.01 * CORE_CURRENT_A   # 1% of each core's design current, sunk at X and at Y
DV_VAR = 5e-3           # VB_VAR step, and one gate's step
C_GATE_EST = 0.60e-12   # precharge estimates only (the step is read on the measured voltages):
C_VBVAR_EST = 4.0e-12   #   gate island 0.49 pF MIM + varactor; VB_VAR's 4 pF filter MIM
R_GATE = 5e3            # pp_osc's gate resistor, feeds the DC of the gate step
IDS_MC1 = "@n.xdut.xcore.xc_xmc1.nsg13_lv_nmos[ids]"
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
TAIL_GROUPS = [
    ("mc_flicker", r"xdut\.xcore\.xc_xmc[12]\."),
    ("vbt", r"xdut\.xcore\.xc_xrb[12]\.|xdut\.xbias\."),
    ("tail_other", r"xdut\.xcore\.xc_"),      # every other device of pp_couple: the tail source
]
PAIR_DEVICES = {  # device path -> (drain node, source node), for the sign of its ISF
    f"xdut.xcore.xo{c}_xm{k}.": ((p if k == 1 else n), s)
    for c, p, n, s in (("i", "ip", "in", "x"), ("q", "qp", "qn", "y")) for k in (1, 2)}


class IsfError(RuntimeError):
    """A simulation or a reading that gives no figure."""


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


def pwl_pulses(times, charges, width=PULSE):
    """PWL text of triangular current pulses of the given charges starting at the given times."""
    pts = ["0 0"]
    for t0, q in zip(times, charges):
        peak = 2 * q / width
        pts += [f"{t0:.6e} 0", f"{t0 + width / 2:.6e} {peak:.6e}", f"{t0 + width:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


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

def dedupe_raw(path):
    """ngspice's noise plot names some generators twice (PSP103's two 'flicker'): a copy of the
    raw file with repeats renamed NAME#2, NAME#3 (measure.read_raw refuses repeats)."""
    if not os.path.isfile(path):
        raise measure.RawError(f"{path}: no such file")
    data = open(path, "rb").read()
    found = [data.find(m) for m in (b"\nBinary:\n", b"\nValues:\n") if data.find(m) >= 0]
    if not found:
        raise measure.RawError(f"{path}: header unparsed: no 'Binary:' or 'Values:' line")
    cut = min(found) + 1
    lines = data[:cut].decode("utf-8", "replace").split("\n")
    seen = {}
    if "Variables:" in lines:
        k = lines.index("Variables:") + 1
        while k < len(lines) and re.match(r"^\s+\d+\s", lines[k]):
            fields = lines[k].split()
            seen[fields[1]] = seen.get(fields[1], 0) + 1
            if seen[fields[1]] > 1:
                fields[1] = f"{fields[1]}#{seen[fields[1]]}"
                lines[k] = "\t" + "\t".join(fields)
            k += 1
    out = path + ".dedup"
    with open(out, "wb") as f:
        f.write("\n".join(lines).encode() + data[cut:])
    return out


def read_noise(path, tag, freqs):
    """A noise raw file of run tag `tag` at the frequencies freqs (Hz): {name: array}."""
    raw = measure.read_raw(dedupe_raw(path), tag=tag, plot=NOISE_PLOT)
    f = raw.get("frequency")
    if f is None or len(f) != len(freqs) or not np.allclose(f, freqs, rtol=1e-9):
        raise measure.RawError(f"{path}: frequencies {f} are not the expected {freqs}")
    return raw


# ---------------------------------------------------------------------------------------------
# Decks

def stimulus(en_dc=False):
    """The bench's sources, as benches/osc.sp: mid band (CODE, VT), the resonator code from
    spice/band_table.spice, the pins' sources with their impedances from benches/drivers.spice,
    20 fF a side on the outputs; EN rising at 0.2 ns, or held high (en0 = vdd)."""
    return "\n".join([
        f".param code={CODE} vt={VT}",
        f".include {sim.ROOT}/spice/band_table.spice",
        "XDUT vdd 0 en iref vt b0 b1 b2 r0 r1 outp outn pushpush",
        f".include {sim.ROOT}/benches/drivers.spice"]
        + ([".param en0={vdd}"] if en_dc else [])
        + ["CLP outp 0 20f",
           "CLN outn 0 20f"]) + "\n"


def startup_noise():
    """benches/osc.sp's seeded noise current a tank node (R12), gated off at T_NOISE_OFF. The
    trrandom draws go into 1 ohm (a trrandom voltage source stops the run at EN's edge)."""
    lines = [f"VNGATE ngate 0 pwl(0 1 {T_NOISE_OFF:.4e} 1 {T_NOISE_OFF + 0.1e-9:.4e} 0)"]
    for n in ["ip", "in", "qp", "qn"]:
        lines += [f"INS{n} 0 ns{n} trrandom(2 {TSTEP:.4e} 0 {ISIG:.4e} 0)",
                  f"RNS{n} ns{n} 0 1",
                  f"BNS{n} xdut.{n} 0 I=v(ns{n})*v(ngate)"]
    return "\n".join(lines) + "\n"


def transient_deck(name, head, tstop, extra, saves):
    """One transient from EN with start-up noise, EXTRA sources, saving SAVES into NAME.raw."""
    vec = " ".join(saves)
    return (f"isf {name}: pushpush at mid band from EN\n{head}{stimulus()}{startup_noise()}"
            f"{extra}.save {vec}\n.control\nset num_threads=1\nshell rm -f {name}.raw\n"
            f"tran {TSTEP:.4e} {tstop:.6e} 0 {TSTEP:.4e}\n"
            f"set curplottitle = \"isf tag={name}\"\nwrite {name}.raw {vec}\n.endc\n.end\n")


def noise_block(name, output, freqs):
    """Control lines of one noise analysis at freqs (lin, equally spaced), written to NAME.raw
    with its tag. Every plot is destroyed after it, so that the next analysis's spectral plot is
    noise1 again and a failed one leaves none to write (read_noise then refuses the file)."""
    if len(freqs) == 1:
        sweep = f"lin 1 {freqs[0]:.12e} {freqs[0]:.12e}"
    else:
        sweep = f"lin {len(freqs)} {freqs[0]:.12e} {freqs[-1]:.12e}"
    return (f"shell rm -f {name}.raw\nnoise v({output}) vnin {sweep} 1\n"
            f"setplot noise1\nset curplottitle = \"isf tag={name}\"\nwrite {name}.raw\n"
            "destroy all\n")


def noise_deck(title, head, extra, blocks):
    return (f"isf {title}\n{head}{stimulus(en_dc=True)}"
            "vnin nnin 0 dc 0 ac 1\nrnin nnin 0 1k\n"
            f"{extra}.control\nset num_threads=1\n{''.join(blocks)}.endc\n.end\n")


# ---------------------------------------------------------------------------------------------
# Running

class Runner:
    """Decks run by ngspice in one folder, at most WORKERS at once, or PULSE_WORKERS for the
    round of pulse runs (wide=True; the caller starts it with nothing else running and waits
    for it before the next stage); every failure kept."""

    def __init__(self, work):
        self.work = work
        self.pool = ThreadPoolExecutor(max_workers=WORKERS)
        self.wide = ThreadPoolExecutor(max_workers=PULSE_WORKERS)

    def submit(self, name, text, wide=False):
        for ext in (".raw", ".log"):
            p = os.path.join(self.work, name + ext)
            if os.path.exists(p):
                os.remove(p)
        return (self.wide if wide else self.pool).submit(self._run, name, text)

    def shutdown(self):
        """After a failure no queued deck runs."""
        for pool in (self.pool, self.wide):
            pool.shutdown(wait=True, cancel_futures=True)

    def _run(self, name, text):
        sim.run_deck(text, self.work, name)
        return os.path.join(self.work, name)


def wait(futures):
    """Results of the futures; the first failure raises IsfError (after all have ended)."""
    out, errors = [], []
    for fu in futures:
        try:
            out.append(fu.result())
        except Exception as e:  # noqa: BLE001 - a failed run of any kind is reported
            errors.append(str(e))
            out.append(None)
    if errors:
        raise IsfError("; ".join(errors))
    return out


def read_tran(base, name, tstop):
    return measure.rename_dut(measure.read_raw(base + ".raw", tag=name, tstop=tstop))



# ---------------------------------------------------------------------------------------------
# The estimate, stage by stage

def _tstop():
    """Stop time of the pulse-free run: the last pulse's fits with the first pulse at the end of
    T_FIRST, the output down to F_OUT_MIN and the amplitude time constant up to TAU_MAX (a step
    of at most pulse_plan's spacing and one core period)."""
    f_min = F_OUT_MIN / 2
    spacing, g_after = pulse_plan(f_min, TAU_MAX)
    return _tstop_pulses(T_FIRST[1] + (K - 1) * (spacing + 1 / f_min) + PULSE / 2, f_min, g_after)


def _tstop_pulses(t_last, f_core, g_after=G_AFTER):
    """Stop time of a pulse run: the last pulse's after-fit, both parities, and 0.1 ns."""
    return t_last + g_after + (N_FIT + 2) / (2 * f_core) + 0.1e-9


def _t_steps():
    """Instants of the sensitivity run's three steps, 3 ns apart from SENS_START."""
    return (SENS_START, SENS_START + 3e-9, SENS_START + 6e-9)


def _sens_extra(t_steps):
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


def _settled(t, v, f_hz, t0):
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


def _check_settled(name, t, v, f_hz, t0):
    env, freq = _settled(t, v, f_hz, t0)
    if not (env <= SETTLE_TOL and freq <= FREQ_TOL):
        raise IsfError(f"{name}: not settled at the first pulse: envelope {100 * env:.3g}% and "
                       f"frequency {1e6 * freq:.3g} ppm over the last ns (allowed "
                       f"{100 * SETTLE_TOL:.3g}% and {1e6 * FREQ_TOL:.3g} ppm)")


def _core(raw, core):
    p, n = CORE_NODES[core]
    return raw[f"v({p})"] - raw[f"v({n})"]


def _out(raw):
    return raw["v(outp)"] - raw["v(outn)"]


def _noise(work, name, freqs, index=0):
    """{onoise vector: density^2} at freqs[index] of the noise raw file NAME."""
    raw = read_noise(os.path.join(work, name + ".raw"), name, freqs)
    return {k: float(v[index]) ** 2 for k, v in raw.items() if k.startswith("onoise_")}


def _leaf_generators(values):
    """Generators, and device totals without generators, of a noise raw file's values."""
    totals, gens = device_totals(list(values))
    with_gens = {g.split("#")[0].rsplit("_", 1)[0] for g in gens}
    return gens + [t for t in totals if t not in with_gens]


def _start(run, head, tail_probe, inner):
    """Stage 1: the pulse-free run, the sensitivity run and the .noise of the DC operating point."""
    drift_saves = (["v(outp)", "v(outn)"] + [f"v(xdut.{n})" for n in NODES + inner]
                   + ["v(xdut.vb_var)"] + ([IDS_MC1] if tail_probe else []))
    sens_saves = (["v(outp)", "v(outn)"] + [f"v(xdut.{n})" for n in ("ip", "in", "qp", "qn")]
                  + [f"v(xdut.{g})" for g in GATES] + ["v(xdut.vb_var)"])
    t_steps = _t_steps()
    futures = [run.submit("isf_drift", transient_deck("isf_drift", head, _tstop(), "",
                                                      drift_saves)),
               run.submit("isf_sens", transient_deck("isf_sens", head, t_steps[-1] + 3e-9,
                                                     _sens_extra(t_steps), sens_saves))]
    blocks = [noise_block("isf_lf_vbvar", "xdut.vb_var", [FM])]
    blocks += [noise_block(f"isf_lf_g{k}", f"xdut.{g}", [FM]) for k, g in enumerate(GATES)]
    futures.append(run.submit("isf_lf", noise_deck("lf: .noise of the DC operating point at 1 MHz",
                                                   head, "", blocks)))
    return futures


def _first_pulse(t, v, f_hz):
    """The first whole ns in T_FIRST at which v (a core's waveform) has settled."""
    for t0 in np.arange(T_FIRST[0], T_FIRST[1] + 1e-12, 1e-9):
        env, freq = _settled(t, v, f_hz, t0)
        if env <= SETTLE_TOL and freq <= FREQ_TOL:
            return float(np.round(t0, 13))
    raise IsfError(f"the pulse-free run has not settled by {T_FIRST[1] * 1e9:.3g} ns: envelope "
                   f"{100 * env:.3g}% and frequency {1e6 * freq:.3g} ppm over the last ns "
                   f"(allowed {100 * SETTLE_TOL:.3g}% and {1e6 * FREQ_TOL:.3g} ppm)")


def _pulse_runs(run, head, f_core, t_start, spacing, g_after):
    """Stage 2: the six pulse runs, at once (PULSE_WORKERS). Returns (futures, pulse centres,
    charges, stop time)."""
    need = fit_span(f_core, g_after=g_after)
    times = pulse_times(f_core, t_start, spacing, K)
    charges = np.where(np.arange(K) % 2 == 0, Q_SMALL, Q_LARGE)
    tstop = _tstop_pulses(times[-1] + PULSE / 2, f_core, g_after)
    if times[1] - times[0] < need or tstop > _tstop():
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


def _isf(work, t_imp, charges, f_core, tstop, t_start, g_after):
    """ISF of every node: {node: (coefficients, linearity, steps, phases, fit residual rms)}."""
    res = {}
    for n in NODES:
        raw = read_tran(os.path.join(work, f"isf_{n}"), f"isf_{n}", tstop)
        t, out, core = raw["time"], _out(raw), _core(raw, CORE_OF[n])
        _check_settled(f"isf_{n}", t, core, f_core, t_start)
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


def _h(coefs, n, theta, only=None):
    return float(fourier_eval(coefs[n], np.array([theta]), only)[0])


def _tail_angle(drift, coefs, tail_probe, t_start):
    """tail_isf_deg over three ns from the first pulse's instant in the pulse-free run, and what
    it read."""
    t = drift["time"]
    win = (t >= t_start) & (t <= t_start + 3e-9)
    theta = core_phase(measure._rising_crossings(t, _core(drift, "i")), t[win])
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


def _frozen_runs(run, head, drift, coefs, f_core, t_start, inner):
    """Stage 3: .noise at K_FR frozen points of one core-I cycle of the pulse-free run (the
    docstring, part 2). Returns (futures, phases of core I, phases of core Q)."""
    t = drift["time"]
    zi = measure._rising_crossings(t, _core(drift, "i"))
    zq = measure._rising_crossings(t, _core(drift, "q"))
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
        weights = [" + ".join(f"({_h(coefs, n, th[n], m):.9g})*i(VF{n})" for n in NODES)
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


def _sensitivities(sens, drift, f_core):
    """(pushing in Hz per A of each tail, K_vbvar and K_gate in Hz per V, a note). The gates'
    DC is their mean over whole core periods (they swing 0.4 V at f_core)."""
    t_s, t_d = sens["time"], drift["time"]
    wins = [(SENS_START - 2e-9, SENS_START)] + [(t + 1e-9, t + 3e-9) for t in _t_steps()]
    df = [window_frequency(t_s, _out(sens), a, b) - window_frequency(t_d, _out(drift), a, b)
          for a, b in wins]
    dv = [[window_mean(t_s, sens[f"v({g})"], a, b, f_core)
           - window_mean(t_d, drift[f"v({g})"], a, b, f_core) for g in GATES] for a, b in wins]
    pushing = (df[1] - df[0]) / DI_TAIL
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
    return pushing, k_vbvar, k_gate, note


def _white(work, f_core):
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


def _lowf(work, coefs, th_i, th_q, pushing, k_vbvar, k_gate):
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
                sign = math.copysign(1.0, _h(coefs, source, th[source])
                                     - _h(coefs, drain, th[drain]))
                amp_pair.setdefault(name, []).append(sign * math.sqrt(pl[name]))
    s = {}
    for (g, name), a in amp_tail.items():
        if len(a) != K_FR:
            raise IsfError(f"{name} missing at some frozen point")
        s[g] = s.get(g, 0.0) + (pushing / 2) ** 2 * np.mean(a) ** 2 / FM ** 2
    s["pair_flicker"] = sum(np.mean(a) ** 2 for a in amp_pair.values()) / (2 * np.pi * FM) ** 2
    pv = _noise(work, "isf_lf_vbvar", [FM])
    own = r"xdut\.xcore\.xo[iq]_xrg[pn]\."
    s["vbvar"] = k_vbvar ** 2 * sum(pv[n] for n in device_totals(list(pv))[0]
                                    if not re.search(own, n)) / FM ** 2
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


def estimate(corner="tt", vdd=None, temp=None):
    """Run every simulation and return (figures, notes): figures {name: float}, notes [text]."""
    inside = bool(os.environ.get("SIGNOFF_HEADER"))
    work, head, vdd, corner = sim.command_setup("isf", corner, vdd, temp)
    if not inside:
        head = ".option seed=1\n" + head   # a fixed seed outside signoff (signoff sets its own)
    netlist = open(os.environ["SIGNOFF_NETLIST"] if inside else sim.EXTRACTED).read()
    tail_probe = re.search(r"^xc_xmc1\s", netlist, re.M | re.I) is not None
    inner = inner_nodes(netlist)
    run = Runner(work)
    clock = Clock()
    try:
        fig, notes = _estimate(run, work, head, tail_probe, inner, clock)
    finally:
        run.shutdown()
    clock.mark("readings and frozen points")
    notes.append(f"run time: wall {clock.wall():.0f} s, ngspice {clock.cpu() / 60:.1f} CPU-min "
                 f"({WORKERS} workers, {PULSE_WORKERS} for the pulse runs), corner {corner}, "
                 f"VDD {vdd:g} V; by stage: " + ", ".join(
                     f"{name} {w:.0f} s wall and {c / 60:.1f} CPU-min"
                     for name, w, c in clock.stages))
    return fig, notes


class Clock:
    """Wall time and ngspice CPU time (children's, counted as each run ends) by stage."""

    def __init__(self):
        self.t0 = self.t = time.time()
        self.c0 = self.c = self._children()
        self.stages = []

    @staticmethod
    def _children():
        u = resource.getrusage(resource.RUSAGE_CHILDREN)
        return u.ru_utime + u.ru_stime

    def mark(self, name):
        t, c = time.time(), self._children()
        self.stages.append((name, t - self.t, c - self.c))
        self.t, self.c = t, c

    def wall(self):
        return self.t - self.t0

    def cpu(self):
        return self.c - self.c0


def _estimate(run, work, head, tail_probe, inner, clock):
    notes = []
    # Stage 1, at most WORKERS runs: the pulse-free run sets the first pulse's instant (where it
    # has settled) and the core frequency the pulses are scheduled on; the sensitivity run and
    # the DC .noise end before it. All three end before the pulse round starts.
    wait(_start(run, head, tail_probe, inner))
    clock.mark("pulse-free, sensitivity and DC noise runs")
    drift = read_tran(os.path.join(work, "isf_drift"), "isf_drift", _tstop())
    t_d, out_d = drift["time"], _out(drift)
    ok, reason = measure.validity(t_d, out_d, _core(drift, "i"), _core(drift, "q"), _tstop())
    if not ok:
        raise IsfError(f"the pulse-free run does not count: {reason}")
    f_late = window_frequency(t_d, _core(drift, "i"), _tstop() - 2e-9, _tstop())
    t_start = _first_pulse(t_d, _core(drift, "i"), f_late)
    f_core = window_frequency(t_d, _core(drift, "i"), t_start - 2e-9, t_start)
    sens = read_tran(os.path.join(work, "isf_sens"), "isf_sens", _t_steps()[-1] + 3e-9)
    tau = {c: amplitude_tau(sens["time"], _core(sens, c), t_d, _core(drift, c), _t_steps()[0],
                            f_core) for c in CORE_NODES}
    if not all(math.isfinite(x) and x > 0 for x in tau.values()):
        raise IsfError(f"no amplitude time constant from the tail step: {tau}")
    tau_amp = max(tau.values())
    if tau_amp > TAU_MAX:
        raise IsfError(f"amplitude time constant {tau_amp * 1e9:.4g} ns: the pulse-free run is "
                       f"long enough for {TAU_MAX * 1e9:.3g} ns only (TAU_MAX)")
    spacing, g_after = pulse_plan(f_core, tau_amp)
    step = pulse_times(f_core, t_start, spacing, K)[1] - t_start
    if step < AMP_SPAN * tau_amp:
        raise IsfError(f"pulse spacing {step * 1e9:.4g} ns is below {AMP_SPAN} amplitude time "
                       f"constants ({tau_amp * 1e9:.4g} ns)")
    # Stage 2: the six pulse runs at once (PULSE_WORKERS), nothing else running.
    fu_isf, t_imp, charges, tstop = _pulse_runs(run, head, f_core, t_start, spacing, g_after)
    f_out = window_frequency(t_d, out_d, t_start - 2e-9, t_start)
    drift_steps = np.array([read_step(t_d, out_d, ti, f_out, g_after=g_after) for ti in t_imp])
    notes += [f"first pulse at {t_start * 1e9:.3g} ns, where the pulse-free run has settled",
              f"amplitude time constant (envelope's response to the 1% tail step of the "
              f"sensitivity run, less the pulse-free run's): core I {tau['i'] * 1e9:.3g} ns, "
              f"core Q {tau['q'] * 1e9:.3g} ns; "
              f"{K} pulses a node spaced {step * 1e9:.4g} ns = {step / tau_amp:.3g} of the larger, "
              f"after-fits from {g_after * 1e9:.3g} ns = {g_after / tau_amp:.3g} of it"]
    wait(list(fu_isf.values()))
    clock.mark("pulse runs")

    res = _isf(work, t_imp, charges, f_core, tstop, t_start, g_after)
    coefs = {n: r[0] for n, r in res.items()}
    fu_fr, th_i, th_q = _frozen_runs(run, head, drift, coefs, f_core, t_start, inner)
    tail_deg, tail_what = _tail_angle(drift, coefs, tail_probe, t_start)
    pushing, k_vbvar, k_gate, note = _sensitivities(sens, drift, f_core)
    notes += [f"tail_isf_deg reads {tail_what} against |h_IP - h_IN|", note]
    wait(fu_fr)
    s_phi = _white(work, f_core)
    s_phi.update(_lowf(work, coefs, th_i, th_q, pushing, k_vbvar, k_gate))

    white = sorted({g[0] for g in RF_GROUPS})
    lowf = ["vbt", "tail_other", "mc_flicker", "pair_flicker", "vbvar", "gates"]
    s_white = sum(s_phi.get(g, 0.0) for g in white)
    s_lowf = sum(s_phi.get(g, 0.0) for g in lowf)
    fig = {"pn_1mhz_dbc": dbc(s_white + s_lowf), "pn_white_dbc": dbc(s_white),
           "pn_lowf_dbc": dbc(s_lowf)}
    for g in white + lowf:
        if g != "other_rf" or s_phi.get(g):     # other_rf: devices outside the named groups
            fig[f"share_{g}_dbc"] = dbc(s_phi.get(g, 0.0))
    lin = {n: r[1] for n, r in res.items()}
    fig.update({"pushing_mhz_per_ma": pushing * 1e-9, "kvbvar_ghz_per_v": k_vbvar * 1e-9,
                "kgate_ghz_per_v": k_gate * 1e-9, "tail_isf_deg": tail_deg,
                "isf_linearity": linearity_fit([r[3] for r in res.values()],
                                               [r[2] / charges * 1e-12 for r in res.values()],
                                               charges == Q_LARGE, M_LIN),
                "isf_drift_rad": float(np.max(np.abs(drift_steps))), "f_ghz": f_out * 1e-9,
                "amp_tau_ns": tau_amp * 1e9, "pulse_spacing_ns": step * 1e9})
    for n in NODES:
        c = harmonics(coefs[n]) * 1e-12
        fig.update({f"isf_c{m}_{n}_rad_per_pc": c[m] for m in range(M_ISF + 1)})
        fig[f"isf_linearity_{n}"] = lin[n]

    # checks of the method, printed as notes
    lin_se = float(np.std(list(lin.values()), ddof=1) / math.sqrt(len(lin)))
    c0_push = -(coefs["x"][0] + coefs["y"][0]) / (2 * np.pi)
    rms = float(np.sqrt(np.mean(np.concatenate([r[2] for r in res.values()]) ** 2)))
    notes += [f"pulse steps rms {rms:.4g} rad against the drift bound {fig['isf_drift_rad']:.3g} "
              f"rad; ISF fit residual rms (rad/pC): "
              + ", ".join(f"{n} {r[4] * 1e-12:.3g}" for n, r in res.items()),
              f"isf_linearity is one ratio for the six nodes; the spread of the nodes' own "
              f"(isf_linearity_NODE) gives it a standard error of {lin_se:.3g}",
              f"pushing from the ISF's c0 at X and Y: {c0_push * 1e-9:.4g} MHz/mA (the step "
              f"reads {pushing * 1e-9:.4g})"]
    return fig, notes


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--temp", type=float, default=None)
    args = ap.parse_args(argv)
    try:
        fig, notes = estimate(args.corner, args.vdd, args.temp)
    except (IsfError, sim.SimError, measure.RawError, ValueError, KeyError, OSError) as e:
        print(f"* isf: no figures: {type(e).__name__}: {e}")
        return 1
    print("* pn_1mhz_dbc is an estimate: impulse sensitivity function and .noise densities")
    for line in notes:
        print(f"* {line}")
    bad = [k for k, v in fig.items() if not math.isfinite(v)]
    if bad:
        print(f"* isf: no figures: not finite: {', '.join(bad)}")
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
