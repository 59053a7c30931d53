"""isf_run: the runs of the phase-noise estimate (pushpush/isf.py, whose docstring gives the
method): its constants, IsfError, the decks (transients with start-up noise and current pulses,
.noise of frozen points), the running of ngspice at most WORKERS at once, and the reading of
their raw files. It imports no other isf module."""
import os
import re
from concurrent.futures import ThreadPoolExecutor

from pushpush import measure, sim
from pushpush.post import CORE_CURRENT_A

WORKERS = 3             # ngspice processes at once (one thread each), every stage but the next
PULSE_WORKERS = 6       # the six pulse runs, at once, with nothing else of this bench running
CODE, VT = 3, 0.54      # mid band; the resonator code from spice/band_table.spice
NODES = ["ip", "in", "qp", "qn", "x", "y"]
CORE_OF = {"ip": "i", "in": "i", "x": "i", "qp": "q", "qn": "q", "y": "q"}
CORE_NODES = {"i": ("ip", "in"), "q": ("qp", "qn")}
K = 12                  # pulses a node: 6 of each size, 9 coefficients of the M_ISF fit, 3 to spare
T_FIRST = (20e-9, 40e-9)  # first pulse: the first whole ns in this span at which the pulse-free
                        # run has settled (start-up, quadrature pull-in, the fast-start's end at
                        # 12 ns and the frequency's settling after it). The extracted core settles
                        # at 20 ns at tt and 33 ns at ss_hot (review K6; make isf at ss_hot,
                        # 2026-12-24, doc/notes/time-step.md): 7 ns of margin, which the runs'
                        # cost now allows (doc/notes/start-noise.md). Not earlier: at tt the
                        # drift read at 16 to 19 ns is 1.3 to 1.4 mrad, against 0.5 to 0.8 mrad
                        # from 20 ns (doc/notes/isf-chain.md)
F_OUT_MIN = 15e9        # lowest output frequency the pulse-free run's length allows for
PULSE = 2e-12           # triangular current pulse, base width
Q_SMALL, Q_LARGE = 2e-15, 4e-15   # about 0.5% and 1% of a tank node's 0.4 pC charge swing
G_BEFORE, G_AFTER, N_FIT = 0.15e-9, 1.0e-9, 12   # phase-step fit windows: the output's step
                        # still creeps by about 10% over 0.3 to 1 ns after a pulse at tt (the I-Q
                        # mode), so the after-fit starts at 1 ns; 12 crossings (0.58 ns) a fit
                        # leave the ISF fit residual no larger than 20 did
AMP_SPAN = 5            # amplitude time constants the spacing holds at least (architecture)
TAU_MAX = 0.6e-9        # largest amplitude time constant the pulse-free run's length allows for:
                        # 0.447 ns on the extraction at ss_hot (make isf, 2026-12-24; 0.449 in the
                        # CI run of 9bf0b1e) and a third more (review K6). With T_FIRST, a pulse-
                        # free run of 77.6 ns
M_ISF, M_LIN = 4, 3     # harmonics of the ISF fit and of the linearity fit
K_FR = 16               # frozen points of the cycle for the RF .noise
FM = 1e6                # offset frequency
TSTEP = 1e-12           # transient step and maximum step
SETTLE_TOL = 0.005      # envelope change allowed between the two 1 ns windows before it
FREQ_TOL = 3e-5         # and frequency change (a curving drift biases the phase steps)
# Sensitivity run: three steps from SENS_START, 3 ns apart (_t_steps), each read over [t + 1 ns,
# t + 3 ns] against the window before it, [SENS_START - 2 ns, SENS_START] before the first. It is
# read against the pulse-free run at the same windows, so it need not wait for the settling.
SENS_START = 16e-9
DI_TAIL = 0.01 * CORE_CURRENT_A   # 1% of each core's design current, sunk at X and at Y: the
                        # amplitude time constant's step (isf_pulse.amplitude_tau)
# The settled sensitivities: two runs, each with one step at STEP_START, read against the
# pulse-free run over STEP_READ after the step and checked over STEP_CHECK. At 1 MHz the filter
# capacitors of VBT and VB_VAR (3.9 and 10 kHz) hold their charge, as they do in these runs once
# the fast-start has ended (17 ns at ss_cold), while the varactor gates, VBC, S and X (corners of
# tens of MHz) have followed. At tt the response to a step at S settles with a time constant of
# about 6 ns: read 18 to 20 ns after the step it is 2.7 % short of its value 40 ns after, 24 to
# 26 ns after 0.8 % short (doc/notes/tail-pushing.md).
STEP_START = 20e-9
STEP_READ = (24e-9, 26e-9)
STEP_CHECK = (30e-9, 32e-9)
DI_S = 0.02 * 2 * CORE_CURRENT_A  # the pushing's step: 2% of both cores' design current drawn at
                        # S, MT's drain, so that it flows through Mc1 and Mc2 as the tail's noise
                        # does; about 12 MHz at tt, against a window's wander of about 0.05 MHz
DI_VBC = 20e-6          # K_vbc's step into VBC: about 14 mV on MBC and RBC (0.7 kOhm) at tt
NODE_S = "xcore.xc_s"   # S in pp_core's flat netlist (pp_couple is instance XC)
DV_VAR = 5e-3           # VB_VAR step, and one gate's step
C_GATE_EST = 0.60e-12   # precharge estimates only (the step is read on the measured voltages):
C_VBVAR_EST = 4.0e-12   #   gate island 0.49 pF MIM + varactor; VB_VAR's 4 pF filter MIM
R_GATE = 5e3            # pp_osc's gate resistor, feeds the DC of the gate step
IDS_MC1 = "@n.xdut.xcore.xc_xmc1.nsg13_lv_nmos[ids]"


class IsfError(RuntimeError):
    """A simulation or a reading that gives no figure."""


# ---------------------------------------------------------------------------------------------
# Decks

def pwl_pulses(times, charges, width=PULSE):
    """PWL text of triangular current pulses of the given charges starting at the given times."""
    pts = ["0 0"]
    for t0, q in zip(times, charges):
        peak = 2 * q / width
        pts += [f"{t0:.6e} 0", f"{t0 + width / 2:.6e} {peak:.6e}", f"{t0 + width:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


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
    """The benches' seeded tank noise (benches/start_noise.spice, R12): a PWL current a tank node
    to start_noise.T_END (8 ns), drawn from signoff's seed, with no breakpoint after it."""
    return f".include {sim.ROOT}/benches/start_noise.spice\n"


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
    """A deck of .noise analyses (noise_block each). Its solver is Sparse 1.3 whatever the
    project's options say: ngspice-45 runs no noise analysis with KLU ("Noise simulation is not
    (yet) supported with 'option KLU'"), and the last .option of a name holds."""
    return (f"isf {title}\n{head}.option sparse\n{stimulus(en_dc=True)}"
            "vnin nnin 0 dc 0 ac 1\nrnin nnin 0 1k\n"
            f"{extra}.control\nset num_threads=1\n{''.join(blocks)}.endc\n.end\n")


def step_tstop():
    """Stop time of the two settled-sensitivity runs."""
    return STEP_START + STEP_CHECK[1]


def _t_steps():
    """Instants of the sensitivity run's three steps, 3 ns apart from SENS_START."""
    return (SENS_START, SENS_START + 3e-9, SENS_START + 6e-9)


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


def read_tran(base, name, tstop):
    return measure.rename_dut(measure.read_raw(base + ".raw", tag=name, tstop=tstop))


def core_v(raw, core):
    p, n = CORE_NODES[core]
    return raw[f"v({p})"] - raw[f"v({n})"]


def out_v(raw):
    return raw["v(outp)"] - raw["v(outn)"]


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
