"""Generator of the case files of tests/test_measure.py: synthetic ngspice raw files.

Usage: python3 tests/cases/make_cases.py FOLDER

Each case is a binary raw file with ngspice-45's header, on non-uniform time steps (0.5 to
1.5 ps, as ngspice's are not uniform), every random number from a fixed seed. The numbers each
case is built from are stated here; the tests state the figures they expect independently.
"""
import sys
from pathlib import Path

import numpy as np

TSTOP = 6e-9          # stop time of the osc-style cases, s
F_OUT = 20e9          # output frequency of the osc-style cases, Hz
T_EN = 0.2e-9         # EN rising, s


def write_raw(path, vectors, title="pushpush tag=cases", plot="Transient Analysis"):
    """Write vectors {name: array}, 'time' first, as an ngspice binary raw file."""
    names = list(vectors)
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    lines = [f"Title: {title}",
             "Date: synthetic case of tests/cases/make_cases.py",
             "Command: tests/cases/make_cases.py, in the raw format of ngspice-45",
             f"Plotname: {plot}",
             "Flags: real",
             f"No. Variables: {len(names)}",
             f"No. Points: {len(vectors[names[0]])}",
             "Variables:"]
    lines += [f"\t{k}\t{name}\t{kinds[name[0]]}" for k, name in enumerate(names)]
    lines.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())


def time_steps(tstop, seed):
    """Time points 0 .. tstop with steps drawn uniformly in 0.5 to 1.5 ps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 1.5e-12, int(tstop / 0.5e-12) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < tstop]
    return np.append(t, tstop)


def growth(t, t0=1.5e-9, tau=0.1e-9):
    """Start-up envelope: zero before EN, then logistic growth (90% at t0 + tau ln 9)."""
    return np.where(t >= T_EN, 1 / (1 + np.exp(-(t - t0) / tau)), 0.0)


def osc_run(t, env_out, env_core, f_i, f_q, quad_deg, a_out=0.35, a_half=0.007, seed=0):
    """An osc-bench run: differential output a_out at F_OUT with a_half at F_OUT/2, cores of
    0.6 V differential at f_i and f_q with Q leading I by quad_deg, i(vdd) of -10 mA with
    1 mA ripple at F_OUT (12 mW at 1.2 V), 20 uV of seeded noise on every node."""
    rng = np.random.default_rng(seed)
    w = 2 * np.pi
    out = env_out * (a_out * np.cos(w * F_OUT * t) + a_half * np.cos(w * F_OUT / 2 * t))
    vi = env_core * 0.6 * np.cos(w * f_i * t)
    vq = env_core * 0.6 * np.cos(w * f_q * t + np.radians(quad_deg))
    i_vdd = -np.where(t >= T_EN, 10e-3 + 1e-3 * np.sin(w * F_OUT * t), 0.2e-3)

    def noise():
        return 20e-6 * rng.standard_normal(len(t))

    return {"time": t,
            "v(outp)": 0.9 + out / 2 + noise(), "v(outn)": 0.9 - out / 2 + noise(),
            "v(ip)": 1.2 + vi / 2 + noise(), "v(in)": 1.2 - vi / 2 + noise(),
            "v(qp)": 1.2 + vq / 2 + noise(), "v(qn)": 1.2 - vq / 2 + noise(),
            "i(vdd)": i_vdd}


def step_wave(t, step_rad, t_imp=2e-9, f0=20e9, drift=5e15, seed=0):
    """0.3 V at f0 with its frequency drifting linearly by `drift` Hz/s and a phase step of
    step_rad at t_imp (positive: advanced), 20 uV of seeded noise."""
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * (f0 * t + drift * t ** 2 / 2) + step_rad * (t >= t_imp)
    v = 0.3 * np.sin(phase) + 20e-6 * rng.standard_normal(len(t))
    return {"time": t, "v(outp)": 0.9 + v / 2, "v(outn)": 0.9 - v / 2}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    t = time_steps(TSTOP, seed=1)
    w = 2 * np.pi

    # A sine at 20.3 GHz, 0.2 V, for the frequency.
    write_raw(folder / "sine.raw", {"time": t, "v(outp)": 0.9 + 0.1 * np.sin(w * 20.3e9 * t),
                                    "v(outn)": 0.9 - 0.1 * np.sin(w * 20.3e9 * t)})
    # I and Q at 10 GHz, Q leading by 92 degrees.
    write_raw(folder / "quad92.raw", {"time": t, "v(i)": 0.3 * np.cos(w * 10e9 * t),
                                      "v(q)": 0.3 * np.cos(w * 10e9 * t + np.radians(92))})
    # Two tones: f/2 = 10 GHz at 10 mV and f = 20 GHz at 300 mV, then the amplitudes swapped.
    for name, a_half, a_full in (("tones.raw", 0.010, 0.300), ("tones_swapped.raw", 0.300, 0.010)):
        v = a_half * np.cos(w * 10e9 * t + 0.3) + a_full * np.cos(w * 20e9 * t + 1.1)
        write_raw(folder / name, {"time": t, "v(out)": v})

    # The good run: cores at 10 GHz, Q leading I by 88.5 degrees, output at 20 GHz.
    good = osc_run(t, growth(t), growth(t), 10e9, 10e9, 88.5)
    write_raw(folder / "good.raw", good)
    # The same bytes cut off inside the data (not on a value's boundary): a truncated file.
    data = (folder / "good.raw").read_bytes()
    (folder / "truncated.raw").write_bytes(data[:len(data) - 12345])
    # The good run ending at 4 ns of its 6 ns (a run stopped early), of the wrong run tag,
    # and under a wrong Plotname (a second analysis's plot).
    write_raw(folder / "early.raw", {name: vec[t <= 4e-9] for name, vec in good.items()})
    write_raw(folder / "wrong_tag.raw", good, title="pushpush tag=other")
    write_raw(folder / "wrong_plot.raw", good, plot="DC transfer characteristic")
    # NaN in one value of v(qp).
    nan_run = dict(good, **{"v(qp)": np.where(np.arange(len(t)) == 3000, np.nan, good["v(qp)"])})
    write_raw(folder / "nan.raw", nan_run)

    # The review's runs that do not count (R7): flat (never starts: noise floor only), ramp
    # (envelope still growing linearly to the end), beat (I at 10 GHz, Q at 10.06 GHz).
    zero = np.zeros_like(t)
    write_raw(folder / "flat.raw", osc_run(t, zero, zero, 10e9, 10e9, 90, seed=2))
    ramp = np.clip((t - T_EN) / (TSTOP - T_EN), 0, 1)
    write_raw(folder / "ramp.raw", osc_run(t, ramp, ramp, 10e9, 10e9, 90, seed=3))
    write_raw(folder / "beat.raw", osc_run(t, growth(t), growth(t), 10e9, 10.06e9, 90, seed=4))

    # Phase steps of +0.01 and -0.01 rad at 2 ns on a drifting 20 GHz sine (R9).
    t4 = time_steps(4e-9, seed=5)
    write_raw(folder / "step_pos.raw", step_wave(t4, +0.01, seed=6))
    write_raw(folder / "step_neg.raw", step_wave(t4, -0.01, seed=7))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tests/cases/make_cases.py FOLDER")
    main(sys.argv[1])
