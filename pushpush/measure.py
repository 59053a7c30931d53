"""measure: the ngspice raw-file reader and every figure of the bench contract (architecture.md).

Units: time in seconds, frequencies in Hz, windows in ns; a figure's name says its own unit.
A phase is that of A cos(2 pi f t + phase), t being the run's own time, in degrees.
A figure the waveform cannot give is NaN. The validity gate (review R7) turns a run that does not
count into the failing values, and a raw file that is not one complete run raises RawError (R11).
"""
import math
import re
from pathlib import Path

import numpy as np

# The failing values a run prints when the validity gate says it does not count (R7).
FAILING = {"startup_ns": 999, "quad_err_deg": 90, "rej_db": 0, "swing_mv": 0}

# Header lines ngspice writes before 'Variables:'; any other line is an unparsed header.
HEADER_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points",
               "Option", "Dimensions")


class RawError(Exception):
    """A raw file that is not one complete, finite run of the expected plot and tag."""


# ---------------------------------------------------------------------------------------------
# Reader

def read_raw(path, tag=None, tstop=None, plot="Transient Analysis"):
    """Read an ngspice raw file (binary 'Binary:' or ascii 'Values:', real float64 data).

    Returns a dict from each vector's name, lower case as ngspice writes it ('time', 'v(outp)',
    'i(vdd)'), to a numpy array. Raises RawError if the file is missing or empty, its header does
    not parse, its Plotname is not `plot`, its Title lacks the word 'tag=<tag>' (when tag is
    given), it holds fewer points than 'No. Points' says (truncated) or more (a second plot),
    its time runs backwards, its last time is below tstop (when given) or any value is NaN or inf.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such file")
    data = path.read_bytes()
    if not data:
        raise RawError(f"{path}: empty file")
    header, body, binary = _split_header(data, path)
    title, plotname, flags, n_points, names = _parse_header(header, path)

    if plotname != plot:
        raise RawError(f"{path}: plot is '{plotname}', expected '{plot}'")
    if tag is not None and not re.search(r"(?<!\S)tag=" + re.escape(tag) + r"(?!\S)", title):
        raise RawError(f"{path}: title '{title}' is not of run tag={tag}")
    if flags != "real":
        raise RawError(f"{path}: Flags '{flags}': this reader reads real data only")

    values = _binary_values(body, n_points, len(names), path) if binary else \
        _ascii_values(body, n_points, len(names), path)
    raw = {name: values[:, k].copy() for k, name in enumerate(names)}

    for name, vec in raw.items():
        if not np.all(np.isfinite(vec)):
            raise RawError(f"{path}: {name} holds NaN or inf")
    if "time" in raw:
        # ngspice-45 writes non-negative, non-decreasing times (the tests check it on its own
        # files); a writer that flags steps with a negative sign is refused here, not guessed at.
        t = raw["time"]
        if t[0] < 0 or np.any(np.diff(t) < 0):
            raise RawError(f"{path}: time is negative or runs backwards")
    if tstop is not None:
        if "time" not in raw:
            raise RawError(f"{path}: no time vector to check the stop time {tstop:g} s against")
        if raw["time"][-1] < tstop * (1 - 1e-6):
            raise RawError(f"{path}: run ends at {raw['time'][-1] * 1e9:.6g} ns, "
                           f"before its stop time {tstop * 1e9:.6g} ns")
    return raw


SETTLE_FROM = 14e-9  # benches/osc.sp stops once settled from here on (review K7)


def run_stop(path, tstop):
    """Stop time of a run of benches/osc.sp or of a deck made from it: where its raw file's title
    holds the word stop=settled, the deck stopped once settled (review K7) and the run's last
    time is its stop time, which must lie within [SETTLE_FROM, tstop] (RawError otherwise);
    else tstop. read_raw then checks the run against it."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such file")
    data = path.read_bytes()
    header, body, binary = _split_header(data, path)
    title, plotname, flags, n_points, names = _parse_header(header, path)
    if not re.search(r"(?<!\S)stop=settled(?!\S)", title):
        return tstop
    raw = read_raw(path, plot=plotname)
    t_end = float(raw["time"][-1])
    if not SETTLE_FROM <= t_end <= tstop * (1 + 1e-6):
        raise RawError(f"{path}: stopped once settled at {t_end * 1e9:.6g} ns, outside "
                       f"{SETTLE_FROM * 1e9:.3g} to {tstop * 1e9:.3g} ns")
    return t_end


def read_osc_run(path, tag, tstop):
    """(run with the bench's instance prefix dropped, its stop time) of a run of benches/osc.sp
    or of a deck made from it, which may stop once settled (run_stop, review K7): the osc, mode
    and band benches and make osc read their runs so."""
    stop = run_stop(path, tstop)
    return rename_dut(read_raw(path, tag=tag, tstop=stop)), stop


def rename_dut(raw, instance="xdut"):
    """The same run with the bench's instance prefix dropped: 'v(xdut.ip)' -> 'v(ip)'."""
    return {name.replace(f"({instance}.", "("): vec for name, vec in raw.items()}


def _split_header(data, path):
    """Split the file at its 'Binary:' or 'Values:' line: (header text, data bytes, is binary)."""
    found = [(data.find(marker), marker) for marker in (b"\nBinary:\n", b"\nValues:\n")]
    found = [(i, marker) for i, marker in found if i >= 0]
    if not found:
        raise RawError(f"{path}: header unparsed: no 'Binary:' or 'Values:' line")
    i, marker = min(found)
    try:
        header = data[:i + 1].decode("utf-8")
    except UnicodeDecodeError:
        raise RawError(f"{path}: header unparsed: not text") from None
    return header, data[i + len(marker):], marker == b"\nBinary:\n"


def _parse_header(header, path):
    """(title, plotname, flags, number of points, vector names) from the header text."""
    fields = {}
    names = []
    lines = header.splitlines()
    k = 0
    while k < len(lines):
        line = lines[k]
        k += 1
        if line.strip() == "Variables:":
            n_vars = _header_int(fields, "No. Variables", path)
            for j in range(n_vars):
                parts = lines[k + j].split() if k + j < len(lines) else []
                if len(parts) < 3 or parts[0] != str(j):
                    raise RawError(f"{path}: header unparsed: variable line {j}")
                names.append(parts[1].lower())
            k += n_vars
            continue
        key, sep, value = line.partition(":")
        if not sep or key not in HEADER_KEYS:
            raise RawError(f"{path}: header unparsed: line '{line}'")
        fields[key] = value.strip()
    for key in ("Title", "Plotname", "Flags", "No. Points"):
        if key not in fields:
            raise RawError(f"{path}: header unparsed: no '{key}' line")
    if not names:
        raise RawError(f"{path}: header unparsed: no variables")
    if len(set(names)) != len(names):
        raise RawError(f"{path}: header unparsed: a vector name repeats")
    n_points = _header_int(fields, "No. Points", path)
    if n_points < 1:
        raise RawError(f"{path}: no points")
    return fields["Title"], fields["Plotname"], fields["Flags"], n_points, names


def _header_int(fields, key, path):
    try:
        return int(fields[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header unparsed: '{key}'") from None


def _binary_values(body, n_points, n_vars, path):
    """Points x vectors from the binary part: float64, little-endian, point by point."""
    size = 8 * n_vars
    if len(body) < n_points * size:
        raise RawError(f"{path}: truncated: holds {len(body) // size} of the {n_points} points "
                       f"'No. Points' says")
    if len(body) > n_points * size:
        raise RawError(f"{path}: more data than 'No. Points' says (a second plot?)")
    return np.frombuffer(body, dtype="<f8").reshape(n_points, n_vars)


def _ascii_values(body, n_points, n_vars, path):
    """Points x vectors from the ascii part: per point its index, then one value a line."""
    tokens = body.split()
    per_point = n_vars + 1
    if len(tokens) < n_points * per_point or not body.endswith(b"\n"):
        raise RawError(f"{path}: truncated: holds {len(tokens) // per_point} of the {n_points} "
                       f"points 'No. Points' says, or ends inside a value")
    if len(tokens) > n_points * per_point:
        raise RawError(f"{path}: more data than 'No. Points' says (a second plot?)")
    table = np.array(tokens, dtype=object).reshape(n_points, per_point)
    try:
        index = table[:, 0].astype(int)
        values = table[:, 1:].astype(float)
    except ValueError:
        raise RawError(f"{path}: values unparsed") from None
    if np.any(index != np.arange(n_points)):
        raise RawError(f"{path}: values unparsed: point indices out of order")
    return values


# ---------------------------------------------------------------------------------------------
# Figures of the bench contract

def _last(t, v, window_ns):
    """The samples of the last window_ns of the run, or None if the run is shorter."""
    window = window_ns * 1e-9
    if t[-1] - t[0] < window * (1 - 1e-9):
        return None
    keep = t >= t[-1] - window
    return t[keep], v[keep]


def _rising_crossings(t, v):
    """Times where v rises through zero: the root, between the samples either side, of the cubic
    through those two and their outer neighbours (linear where a neighbour is missing). A straight
    line between samples 2 ps apart misplaces a 20 GHz crossing by up to some 20 fs, varying with
    where the grid falls on the wave: 2 to 3 mrad of phase, as large as the pulse steps isf reads
    (doc/notes/time-step.md, Method and tolerance); the cubic's error goes as the step's fourth
    power."""
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    t0, t1 = t[k], t[k + 1]
    x = t0 - v[k] * (t1 - t0) / (v[k + 1] - v[k])
    inner = (k >= 1) & (k + 2 < len(t))
    if not np.any(inner):
        return x
    j = k[inner]
    nodes = np.stack([t[j - 1], t[j], t[j + 1], t[j + 2]], axis=1)
    vals = np.stack([v[j - 1], v[j], v[j + 1], v[j + 2]], axis=1)
    lo, hi = t[j], t[j + 1]
    xi = x[inner].copy()
    for _ in range(6):   # Newton on the Lagrange cubic, from the straight line's root
        p, dp = _lagrange(nodes, vals, xi)
        step = np.where(dp > 0, p / np.where(dp > 0, dp, 1.0), 0.0)
        xi = np.clip(xi - step, lo, hi)
    x[inner] = xi
    return x


def _lagrange(nodes, vals, x):
    """The cubic through four (node, value) pairs a row, and its slope, at x (one a row)."""
    p = np.zeros_like(x)
    dp = np.zeros_like(x)
    for i in range(4):
        li = np.ones_like(x)
        dli = np.zeros_like(x)
        for m in range(4):
            if m == i:
                continue
            den = nodes[:, i] - nodes[:, m]
            term = (x - nodes[:, m]) / den
            dli = dli * term + li / den
            li = li * term
        p += vals[:, i] * li
        dp += vals[:, i] * dli
    return p, dp


def _wrap_deg(x):
    """An angle in degrees wrapped to (-180, 180]."""
    x = (x + 180.0) % 360.0 - 180.0
    return 180.0 if x == -180.0 else x


def frequency_ghz(t, v, window_ns=2.0):
    """Frequency of v in GHz: slope of a straight-line fit of its rising zero-crossing times
    against their count over the last window (NaN with fewer than 3 crossings)."""
    last = _last(t, v, window_ns)
    if last is None:
        return math.nan
    crossings = _rising_crossings(*last)
    if len(crossings) < 3:
        return math.nan
    period = np.polyfit(np.arange(len(crossings)), crossings, 1)[0]
    return float(1e-9 / period)


def tones(t, v, f_hz, window_ns=2.0):
    """The f/2 and f tones of v: (a_half_v, phase_half_deg, a_full_v, phase_full_deg).

    Least-squares fit of DC + cos + sin at f/2 and f over the largest whole number of periods of
    f/2 that ends the window, on a uniform resampling (64 points a period of f, linear
    interpolation: ngspice's steps are not uniform). Linear interpolation reads a tone about
    (2 pi f h)^2 / 12 low for steps h: 0.13% at 20 GHz and 1 ps. NaN where no whole period fits.
    """
    if not f_hz > 0:
        return (math.nan,) * 4
    n_half = math.floor(window_ns * 1e-9 * f_hz / 2 + 1e-9)
    span = n_half * 2 / f_hz
    t_start = t[-1] - span
    if n_half < 1 or t_start < t[0]:
        return (math.nan,) * 4
    n = 128 * n_half
    tu = t_start + (np.arange(n) + 0.5) * span / n
    vu = np.interp(tu, t, v)
    w = 2 * np.pi * f_hz
    basis = np.column_stack([np.ones(n), np.cos(w / 2 * tu), np.sin(w / 2 * tu),
                             np.cos(w * tu), np.sin(w * tu)])
    c = np.linalg.lstsq(basis, vu, rcond=None)[0]
    # a cos + b sin = A cos(w t + phase) with A = hypot(a, b), phase = atan2(-b, a)
    return (math.hypot(c[1], c[2]), math.degrees(math.atan2(-c[2], c[1])),
            math.hypot(c[3], c[4]), math.degrees(math.atan2(-c[4], c[3])))


def rejection_db(t, v, f_hz, window_ns=2.0):
    """20 log10(A_f / A_f2): the f tone over the f/2 tone of v, in dB (see tones)."""
    a_half, _, a_full, _ = tones(t, v, f_hz, window_ns)
    if not a_half > 0:
        return math.nan  # no f/2 tone at all (or NaN): no ratio to report
    return 20 * math.log10(a_full / a_half)


def swing_mv(t, v, window_ns=2.0):
    """Half the peak-to-peak of the samples of v over the last window, in mV."""
    last = _last(t, v, window_ns)
    if last is None:
        return math.nan
    return float(1e3 * (last[1].max() - last[1].min()) / 2)


def quad_deg(t, vi, vq, f_out_hz, window_ns=2.0):
    """Phase of vq minus phase of vi at f_out/2, from the fits of tones over the last window,
    wrapped to (-180, 180] degrees: positive when Q leads I."""
    phase_i = tones(t, vi, f_out_hz, window_ns)[1]
    phase_q = tones(t, vq, f_out_hz, window_ns)[1]
    return _wrap_deg(phase_q - phase_i)


def quad_err_deg(q):
    """Signed distance in degrees of the quadrature phase q to the nearer of +90 and -90;
    swapping I and Q flips its sign."""
    return q - 90 if q > 0 else q + 90


def envelope(t, v, f_hz):
    """Amplitude of v per period of f from the run's start: (t_mid, amp) arrays, amp being half
    of max - min over each whole period, on 64 uniform points a period of the linearly
    interpolated samples (the grid reads a sine's peak at most 0.12% below them)."""
    period = 1 / f_hz
    n_periods = math.floor((t[-1] - t[0]) / period + 1e-9)
    if n_periods < 1:
        return np.array([]), np.array([])
    points = 64
    tu = t[0] + (np.arange(n_periods * points) + 0.5) * period / points
    vu = np.interp(tu, t, v).reshape(n_periods, points)
    t_mid = t[0] + (np.arange(n_periods) + 0.5) * period
    return t_mid, (vu.max(axis=1) - vu.min(axis=1)) / 2


def startup_ns(t, v, f_hz, t_en=0.2e-9):
    """Time in ns from t_en (EN rising) to the first time the envelope of v reaches 90% of its
    final value (the mean envelope over the last 1 ns), interpolated between periods."""
    t_mid, amp = envelope(t, v, f_hz)
    final = amp[t_mid >= t[-1] - 1e-9]
    if len(final) == 0:
        return math.nan
    target = 0.9 * final.mean()
    t_mid, amp = t_mid[t_mid >= t_en], amp[t_mid >= t_en]
    reached = np.nonzero(amp >= target)[0]
    if len(reached) == 0:
        return math.nan
    k = reached[0]
    if k == 0:
        t90 = t_mid[0]
    else:
        t90 = t_mid[k - 1] + (target - amp[k - 1]) * (t_mid[k] - t_mid[k - 1]) / (amp[k] - amp[k - 1])
    return float((t90 - t_en) * 1e9)


def power_mw(t, i_vdd, vdd, window_ns=2.0):
    """Power from the supply in mW: vdd times the time average of -i_vdd over the last window.

    Sign: ngspice's current of a voltage source flows into its + terminal, so a supply that
    delivers current reads negative and the power it delivers is vdd * (-i(vdd)), positive.
    """
    return float(1e3 * vdd * -time_mean(t, i_vdd, window_ns))


def vstress_max_v(t, pairs, t_en=0.2e-9):
    """Largest |v_a - v_b| in volts over the run from t_en on, over pairs [(v_a, v_b), ...]."""
    if not pairs:
        raise ValueError("vstress_max_v: no pairs of waveforms given")
    after = t >= t_en
    return max(float(np.max(np.abs(va[after] - vb[after]))) for va, vb in pairs)


# ---------------------------------------------------------------------------------------------
# Device stress, core current and bias (the tune bench: R5, D1, D2, D5, E1)

def gate_stress(t, vg, vd, vs, vb=0.0, t_en=0.2e-9):
    """The largest voltage across a MOS gate oxide from t_en on: (volts, pair, time in s).

    The gate against its source and its drain, |vg - vs| and |vg - vd|, at every sample; the
    gate against its bulk, |vg - vb|, only at samples where the gate is below both source and
    drain (no channel: the oxide then lies between gate and bulk). A varactor is given with
    its channel (VT) as both source and drain. Junctions (drain and source to bulk) are not
    counted. pair is 'gate-source', 'gate-drain' or 'gate-bulk', the first of them on a tie.
    vb may be a number (VSS) or a waveform.
    """
    after = t >= t_en
    if not np.any(after):
        raise ValueError("gate_stress: no sample from t_en on")
    t, vg, vd, vs = t[after], vg[after], vd[after], vs[after]
    vb = np.broadcast_to(np.asarray(vb, dtype=float), np.shape(after))[after]
    no_channel = (vg < vs) & (vg < vd)
    across = {"gate-source": np.abs(vg - vs), "gate-drain": np.abs(vg - vd),
              "gate-bulk": np.where(no_channel, np.abs(vg - vb), -np.inf)}
    best = (-math.inf, "", math.nan)
    for pair, v in across.items():
        k = int(np.argmax(v))
        if v[k] > best[0]:
            best = (float(v[k]), pair, float(t[k]))
    return best


def drain_source_v(t, vd, vs, t_en=0.2e-9):
    """The largest |vd - vs| from t_en on: (volts, time in s)."""
    after = t >= t_en
    if not np.any(after):
        raise ValueError("drain_source_v: no sample from t_en on")
    v = np.abs(vd[after] - vs[after])
    k = int(np.argmax(v))
    return float(v[k]), float(t[after][k])


def time_mean(t, v, window_ns=2.0):
    """Time average of v over the last window (trapezoids on the samples, the window's start
    interpolated); NaN if the run is shorter than the window."""
    t_start = t[-1] - window_ns * 1e-9
    if t_start < t[0]:
        return math.nan
    inside = t > t_start
    tw = np.concatenate([[t_start], t[inside]])
    vw = np.concatenate([[np.interp(t_start, t, v)], v[inside]])
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))


def core_current_a(t, i_l1, i_l2, window_ns=2.0):
    """A core's DC current in A from its centre-tapped tank coil: the time average over the last
    window of -i_l1 + i_l2.

    Sign: ngspice's current of an inductor flows through it from its first node to its second.
    coil_tank's L1 runs from A towards the centre tap CT and L2 from CT towards B, so the
    current that leaves the tap (at VDD) into both halves is -i(L1) + i(L2).
    """
    return time_mean(t, -i_l1 + i_l2, window_ns)


def falling_edge(t, v, level, after):
    """The first instant after `after` at which v falls through level (from at or above it to
    below it), interpolated between the samples either side; None if it never does."""
    k = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    edges = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    edges = edges[edges > after]
    return float(edges[0]) if len(edges) else None


# ---------------------------------------------------------------------------------------------
# Validity gate (R7) and the osc figures

def validity(t, out, vi, vq, tstop):
    """(ok, reason): does the run count? It must end at tstop, oscillate (swing >= 50 mV, f in 15
    to 27 GHz), have settled (mean envelope of the last two 1 ns windows within 1%) and be
    locked (zero-crossing frequencies of I and Q within 0.1% of each other and of half the
    output's; quadrature phase within 2 degrees across four equal sub-windows of the last 2 ns).
    out, vi and vq are the differential output and core waveforms on time t."""
    reasons = []
    if not t[-1] >= tstop * (1 - 1e-6):
        reasons.append(f"ended at {t[-1] * 1e9:.6g} ns, before its stop time {tstop * 1e9:.6g} ns")
    swing = swing_mv(t, out)
    f = frequency_ghz(t, out)
    if not swing >= 50:
        reasons.append(f"does not oscillate: swing {swing:.3g} mV, below 50 mV")
        return False, "; ".join(reasons)
    if not 15 <= f <= 27:
        reasons.append(f"does not oscillate in 15 to 27 GHz: f {f:.6g} GHz")
        return False, "; ".join(reasons)

    t_mid, amp = envelope(t, out, f * 1e9)
    late = amp[t_mid >= t[-1] - 1e-9]
    early = amp[(t_mid >= t[-1] - 2e-9) & (t_mid < t[-1] - 1e-9)]
    change = abs(late.mean() - early.mean()) / late.mean() if len(late) and len(early) else math.nan
    if not change <= 0.01:
        reasons.append(f"not settled: envelope of the last two 1 ns windows differs by "
                       f"{100 * change:.3g}%")

    half = f / 2
    f_i, f_q = frequency_ghz(t, vi), frequency_ghz(t, vq)
    if not (abs(f_i - f_q) <= 1e-3 * half and abs(f_i - half) <= 1e-3 * half
            and abs(f_q - half) <= 1e-3 * half):
        reasons.append(f"not locked: I at {f_i:.6g} GHz, Q at {f_q:.6g} GHz, "
                       f"half the output {half:.6g} GHz")

    spread = _quad_spread(t, vi, vq, f * 1e9)
    if not spread <= 2:
        reasons.append(f"quadrature not steady: spread {spread:.3g} deg over four 0.5 ns windows")
    return not reasons, "; ".join(reasons) if reasons else "ok"


def _quad_spread(t, vi, vq, f_out_hz, window_ns=2.0, parts=4):
    """Spread in degrees of quad_deg over `parts` equal sub-windows ending the last window."""
    sub_ns = window_ns / parts
    q = []
    for k in range(parts):
        keep = t <= t[-1] - k * sub_ns * 1e-9
        q.append(quad_deg(t[keep], vi[keep], vq[keep], f_out_hz, sub_ns))
    offsets = [_wrap_deg(x - q[0]) for x in q]
    return max(offsets) - min(offsets)


def osc_figures(raw, vdd, tstop):
    """Every figure the osc bench prints, from a run read by read_raw, plus 'valid' and 'reason'.

    Output = v(outp) - v(outn), I = v(ip) - v(in), Q = v(qp) - v(qn); power from i(vdd).
    quad_deg is signed (positive: Q leads I); quad_err_deg is the magnitude of quad_err_deg(),
    as the rows read it. Where the gate says the run does not count, rej_db, quad_err_deg,
    swing_mv and startup_ns take the FAILING values and quad_deg is NaN. f_ghz is NaN where the
    output does not oscillate (swing below 50 mV: a noise floor's crossings are no frequency),
    power_mw is NaN where the run is shorter than its window; the caller prints NaN as failing.
    """
    need = ("time", "v(outp)", "v(outn)", "v(ip)", "v(in)", "v(qp)", "v(qn)", "i(vdd)")
    missing = [name for name in need if name not in raw]
    if missing:
        raise RawError("the run lacks " + ", ".join(missing))
    t = raw["time"]
    out = raw["v(outp)"] - raw["v(outn)"]
    vi = raw["v(ip)"] - raw["v(in)"]
    vq = raw["v(qp)"] - raw["v(qn)"]

    ok, reason = validity(t, out, vi, vq, tstop)
    f_ghz = frequency_ghz(t, out) if swing_mv(t, out) >= 50 else math.nan
    if ok:
        q = quad_deg(t, vi, vq, f_ghz * 1e9)
        rej, err, swing, startup = (rejection_db(t, out, f_ghz * 1e9), abs(quad_err_deg(q)),
                                    swing_mv(t, out), startup_ns(t, out, f_ghz * 1e9))
    else:
        q = math.nan
        rej, err, swing, startup = (FAILING["rej_db"], FAILING["quad_err_deg"],
                                    FAILING["swing_mv"], FAILING["startup_ns"])
    return {"f_ghz": f_ghz, "rej_db": rej, "quad_err_deg": err, "quad_deg": q,
            "swing_mv": swing, "startup_ns": startup,
            "power_mw": power_mw(t, raw["i(vdd)"], vdd),
            "valid": ok, "reason": reason}


def print_figures(d):
    """Print 'name = value' one a line: numbers with 6 significant digits, booleans as 1 or 0,
    and text (the reason) on a line starting with '* ' so that it is not read as a figure."""
    for name, value in d.items():
        if isinstance(value, str):
            print(f"* {name} = {value}")
        elif isinstance(value, (bool, np.bool_)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {float(value):.6g}")


# ---------------------------------------------------------------------------------------------
# Phase-step reader for the impulse method (R9)

def phase_step(t, v, t_imp, f_hz, n_fit=20, guard_periods=3):
    """Phase step of v at t_imp in radians of its f tone, and the fits' residual rms in seconds.

    Straight lines of rising zero-crossing time against crossing count are fitted to the n_fit
    crossings ending guard_periods before t_imp and the n_fit starting guard_periods after it;
    the count across the gap is read from the first line's period. The step is 2 pi f times the
    first line's minus the second's crossing time at t_imp (read at the count midway between the
    two sets, where a linear drift of frequency cancels): positive when the waveform moved
    earlier (advanced).
    Raises ValueError where too few crossings or irregular crossings allow no reading.
    """
    crossings = _rising_crossings(t, v)
    period = 1 / f_hz
    before = crossings[crossings <= t_imp - guard_periods * period][-n_fit:]
    after = crossings[crossings >= t_imp + guard_periods * period][:n_fit]
    if len(before) < n_fit or len(after) < n_fit:
        raise ValueError(f"phase_step: fewer than {n_fit} crossings on a side of "
                         f"{t_imp * 1e9:.6g} ns")
    for side in (before, after):
        steps = np.diff(side) / period
        if np.any(steps < 0.5) or np.any(steps > 1.5):
            raise ValueError("phase_step: crossings not one a period (noise or a missed cycle)")

    k = np.arange(n_fit)
    slope_b, start_b = np.polyfit(k, before, 1)
    k_after = n_fit - 1 + round((after[0] - before[-1]) / slope_b) + k
    slope_a, start_a = np.polyfit(k_after, after, 1)
    # Read the lines' difference midway between the two sets' centres (within half a period of
    # t_imp): there a linear drift of frequency, a parabola in crossing time, cancels exactly.
    k_mid = (k.mean() + k_after.mean()) / 2
    dt = (start_b + slope_b * k_mid) - (start_a + slope_a * k_mid)
    residuals = np.concatenate([before - (start_b + slope_b * k),
                                after - (start_a + slope_a * k_after)])
    return float(2 * np.pi * f_hz * dt), float(np.sqrt(np.mean(residuals ** 2)))
