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
   Seeded start-up noise: the benches' PWL currents (benches/start_noise.spice), which end at
   8 ns, so that they do not move the phase during the readings (drawn from signoff's seed).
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
3. Low-frequency sources at FM = 1 MHz, weighted by sensitivities measured in transients, each
   against the pulse-free run at the same windows (the bias settling cancels). At 1 MHz the
   filter capacitors of VBT and VB_VAR hold their charge while the varactor gates, VBC, S and X
   follow; the runs' steps come after the fast-start has ended, when the same holds.
   - Settled sensitivities, one run each (isf_run.STEP_START, STEP_READ, STEP_CHECK): the
     pushing, DI_S (2% of both cores' design current) drawn at S, MT's drain, so that it flows
     through Mc1 and Mc2 as the tail's noise does, and K_vbc, DI_VBC into VBC. Each is read 24
     to 26 ns after its step, where the tail's response (time constant about 6 ns at tt) has
     settled, and read again 30 to 32 ns after: sens_settle_pct, the larger change of the two,
     is the project's row sens_settled.
   - The sensitivity run, steps from SENS_START 3 ns apart, each read 1 to 3 ns after: a 1%
     step of both tail currents (current sinks at X and Y, each 1% of post.CORE_CURRENT_A),
     whose envelope gives the amplitude time constant (part 1), a VB_VAR step (all four
     varactor gates, precharged) and a step of one gate (GP of core I, the DC fed through its
     resistor and taken back from VB_VAR). The frequency is read against the window-mean
     voltage of the gates (quasi-static).
   - tail current (Mc's flicker, pp_couple's other devices, MT and Rb, and VBT's filter
     resistor, whose noise reaches the cores only as MT's current): noise output i(X) + i(Y) of
     the frozen points at FM, each generator averaged over the cycle in amplitude (a slow
     source through a periodic gain), weighted by half the pushing per tail.
   - pp_bias's other devices (the reference, the mirrors, VBC's and VB_VAR's branches): .noise
     of the DC operating point at FM on K_vbc v(VBC) + K_vbvar v(VB_VAR), so that a device that
     moves both keeps its correlation; shares vbc and vbvar (VB_VAR's branch).
   - the four 5 kOhm gate resistors: .noise of the DC operating point at each gate, weighted by
     K_gate.
   - flicker of the pair transistors: the frozen points' ISF-weighted output at FM, averaged
     over the cycle in amplitude with the sign of the ISF (the c0 of the effective ISF).
   S_phi = S_f / FM^2 for a frequency source, S_(dphi/dt) / (2 pi FM)^2 for a phase-rate one,
   and L(1 MHz) = 10 log10(S_phi / 2), per source and in total.

Prints, 'name = value' one a line: pn_1mhz_dbc, pn_white_dbc, pn_lowf_dbc, share_GROUP_dbc for
each source group (RF_GROUPS and the low-frequency ones), pushing_mhz_per_ma (output frequency
change per mA more in each tail, both tails, drawn through MT's path), kvbc_ghz_per_v,
sens_settle_pct, kvbvar_ghz_per_v, kgate_ghz_per_v, tail_isf_deg,
isf_linearity, isf_drift_rad, f_ghz, amp_tau_ns, pulse_spacing_ns, and each node's harmonics
isf_cM_NODE_rad_per_pc; comment lines ('* ') say what was read and how well, and the wall and
CPU time of each stage.

The chain, in three stages: the pulse-free run, the two settled-sensitivity runs, the
sensitivity run and the DC .noise of the gates (WORKERS = 3 at once); the six pulse runs at once
(PULSE_WORKERS = 6, nothing else running); the K_FR frozen points and the DC .noise of pp_bias
(WORKERS). doc/notes/isf-chain.md gives its times before and after the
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
  gates through VB_VAR is left out of the correlations.
- pp_bias's devices other than VBT's filter resistor are read through VBC and VB_VAR only:
  their path through VBT's filter (3.9 kHz, 48 dB down at 1 MHz) is left out. Rb's noise is
  read on the tail current only, not through Mc's gate as VBC's is.
- The sensitivity run's VB_VAR and gate steps are read 1 to 3 ns after each, while the tail
  step before them is still settling.
- The densities of pp_bias and the gates are those of the DC operating point; the tail's are
  the cycle average of the frozen points.

Every figure comes from this run's simulations; a failed simulation, a raw file that is not
complete, a failed reading or a NaN makes the command print why and exit non-zero.

The code, in four modules, each importing only those below it: pushpush/isf_run.py the
constants, the decks, the running of ngspice and the reading of its raw files;
pushpush/isf_pulse.py the ISF (part 1: fits, pulse plan, pulse runs); pushpush/isf_noise.py the
noise densities (parts 2 and 3: source groups, sensitivities, frozen points) and their sum into
the figures; this module the chain, stage by stage, and the command.
"""
import argparse
import math
import os
import re
import resource
import sys
import time

import numpy as np

from pushpush import measure, sim
from pushpush.isf_noise import (GATES, bias_noise_deck, frozen_runs, inner_nodes, lowf_part,
                                phase_noise_figures, sens_extra, sensitivities,
                                settled_sensitivities, step_extra, white_part)
from pushpush.isf_pulse import (amplitude_tau, drift_tstop, first_pulse, harmonics,
                                linearity_fit, pulse_plan, pulse_runs, pulse_times, read_isf,
                                read_step, tail_angle, window_frequency)
from pushpush.isf_run import (AMP_SPAN, CORE_NODES, FM, IDS_MC1, K, M_ISF, M_LIN, NODE_S, NODES,
                              PULSE_WORKERS, Q_LARGE, TAU_MAX, WORKERS, IsfError, Runner, _t_steps,
                              core_v, noise_block, noise_deck, out_v, read_tran, step_tstop,
                              transient_deck, wait)


# ---------------------------------------------------------------------------------------------
# The estimate, stage by stage

def _start(run, head, tail_probe, inner):
    """Stage 1: the pulse-free run, the sensitivity run and the .noise of the DC operating point."""
    drift_saves = (["v(outp)", "v(outn)"] + [f"v(xdut.{n})" for n in NODES + inner]
                   + ["v(xdut.vb_var)", "v(xdut.vbc)"] + ([IDS_MC1] if tail_probe else []))
    sens_saves = (["v(outp)", "v(outn)"] + [f"v(xdut.{n})" for n in ("ip", "in", "qp", "qn")]
                  + [f"v(xdut.{g})" for g in GATES] + ["v(xdut.vb_var)"])
    step_saves = ["v(outp)", "v(outn)", "v(xdut.vbc)", f"v(xdut.{NODE_S})"]
    t_steps = _t_steps()
    # In this order, WORKERS = 3: the two settled-sensitivity runs, then the sensitivity run and
    # the DC .noise, end before the longer pulse-free run.
    futures = [run.submit("isf_drift", transient_deck("isf_drift", head, drift_tstop(), "",
                                                      drift_saves))]
    futures += [run.submit(f"isf_{w}", transient_deck(f"isf_{w}", head, step_tstop(),
                                                      step_extra(w), step_saves))
                for w in ("push", "vbc")]
    futures.append(run.submit("isf_sens", transient_deck("isf_sens", head, t_steps[-1] + 3e-9,
                                                         sens_extra(t_steps), sens_saves)))
    blocks = [noise_block(f"isf_lf_g{k}", f"xdut.{g}", [FM]) for k, g in enumerate(GATES)]
    futures.append(run.submit("isf_lf", noise_deck("lf: .noise of the DC operating point at 1 MHz",
                                                   head, "", blocks)))
    return futures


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
    drift = read_tran(os.path.join(work, "isf_drift"), "isf_drift", drift_tstop())
    t_d, out_d = drift["time"], out_v(drift)
    ok, reason = measure.validity(t_d, out_d, core_v(drift, "i"), core_v(drift, "q"), drift_tstop())
    if not ok:
        raise IsfError(f"the pulse-free run does not count: {reason}")
    f_late = window_frequency(t_d, core_v(drift, "i"), drift_tstop() - 2e-9, drift_tstop())
    t_start = first_pulse(t_d, core_v(drift, "i"), f_late)
    f_core = window_frequency(t_d, core_v(drift, "i"), t_start - 2e-9, t_start)
    sens = read_tran(os.path.join(work, "isf_sens"), "isf_sens", _t_steps()[-1] + 3e-9)
    tau = {c: amplitude_tau(sens["time"], core_v(sens, c), t_d, core_v(drift, c), _t_steps()[0],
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
    fu_isf, t_imp, charges, tstop = pulse_runs(run, head, f_core, t_start, spacing, g_after)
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

    res = read_isf(work, t_imp, charges, f_core, tstop, t_start, g_after)
    coefs = {n: r[0] for n, r in res.items()}
    k_vbvar, k_gate, note = sensitivities(sens, drift, f_core)
    steps = {w: read_tran(os.path.join(work, f"isf_{w}"), f"isf_{w}", step_tstop())
             for w in ("push", "vbc")}
    pushing, k_vbc, settle, step_note = settled_sensitivities(steps["push"], steps["vbc"], drift,
                                                              f_core)
    fu_fr, th_i, th_q = frozen_runs(run, head, drift, coefs, f_core, t_start, inner)
    fu_fr.append(run.submit("isf_lf_bias", bias_noise_deck(head, k_vbc, k_vbvar)))
    tail_deg, tail_what = tail_angle(drift, coefs, tail_probe, t_start)
    notes += [f"tail_isf_deg reads {tail_what} against |h_IP - h_IN|", note, step_note]
    wait(fu_fr)
    s_phi = white_part(work, f_core)
    s_phi.update(lowf_part(work, coefs, th_i, th_q, pushing, k_gate))

    fig = phase_noise_figures(s_phi)
    lin = {n: r[1] for n, r in res.items()}
    fig.update({"pushing_mhz_per_ma": pushing * 1e-9, "kvbc_ghz_per_v": k_vbc * 1e-9,
                "sens_settle_pct": settle, "kvbvar_ghz_per_v": k_vbvar * 1e-9,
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
