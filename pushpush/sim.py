"""Running ngspice outside signoff: the corner header, a run folder, one deck a run.

make tables, make osc and make isf use these. The header loads the same corner libraries that
signoff's header loads for the corners of signoff/pushpush.limits.toml; inside `signoff run` the
command benches use $SIGNOFF_HEADER instead.
"""
import os
import re
import subprocess
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(PDK, "libs.tech", "ngspice", "models")
SEED = 1  # the random seed of runs outside signoff (make osc, isf, mode, band), as fixed as its own
OSDI = os.path.join(PDK, "libs.tech", "ngspice", "osdi")
# Leaves: pp_core is drawn, so its extraction (make extract: signoff extract, then pushpush.merge)
# stands in for its schematic; pp_bias is still a schematic. The benches include the upper levels.
EXTRACTED = os.path.join(ROOT, "build", "merged", "pp_core.spice")
LEAVES = ["pp_bias"]
UPPER = ["coils", "pushpush"]


class SimError(RuntimeError):
    pass


def corners():
    with open(os.path.join(ROOT, "signoff", "pushpush.limits.toml"), "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def model_lines(corner):
    c = corners()[corner]
    res = {"typical": "typ", "wcs": "wcs", "bcs": "bcs"}
    r, cap, hbt = (res[c.get(k, "typical")] for k in ("res", "cap", "hbt"))
    p = c["process"]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{p}",
        f".lib {MODELS}/cornerMOShv.lib mos_{p}",
        f".lib {MODELS}/cornerRES.lib res_{r}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{p}",
    ])


def options():
    """The simulator options every run uses: [spice] options of signoff/pushpush.toml."""
    with open(os.path.join(ROOT, "signoff", "pushpush.toml"), "rb") as f:
        return tomllib.load(f)["spice"]["options"]


def header(corner, vdd=None, temp=None):
    """Models, options, temperature and parameters of a corner, as a deck's first lines; the
    random seed (the start noise's draws) fixed at SEED, as signoff fixes its own."""
    c = corners()[corner]
    vdd = c["vdd"] if vdd is None else vdd
    temp = c["temp"] if temp is None else temp
    params = " ".join(f"{k}={v}" for k, v in c.get("params", {}).items())
    return (f"{model_lines(corner)}\n.option seed={SEED} {options()}\n.temp {temp}\n"
            f".param vdd={vdd} {params}\n")


def require_extracted():
    """Outside signoff a run simulates build/merged/pp_core.spice; SimError if it is missing."""
    if not os.path.exists(EXTRACTED):
        raise SimError(f"{EXTRACTED} is missing: `make extract` draws, extracts and merges pp_core")


def leaf_includes():
    """The leaves as .include lines outside signoff: pp_core's extraction, then pp_bias. Only
    the text: a run checks that the extraction exists (require_extracted) before it starts."""
    return f".include {EXTRACTED}\n" + "".join(f".include {ROOT}/spice/{b}.spice\n" for b in LEAVES)


def workdir(name):
    """A run folder build/NAME with the kit's .spiceinit (OSDI models, one thread)."""
    return spiceinit(os.path.join(ROOT, "build", name))


def spiceinit(d):
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        for lib in ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]:
            f.write(f"osdi {OSDI}/{lib}.osdi\n")
        f.write(f"setcs sourcepath = ( $sourcepath {ROOT} )\n")
    return d


def run_deck(text, work, name):
    """Write DECK and run ngspice -b in WORK; a failed run raises SimError. No time limit of its
    own: a run's figure must not hang on the machine's load, and each bench's time-out in
    signoff/pushpush.toml stops a run that does not end (the bench then fails). The run's own
    CPU time (user and system, from the child's rusage; review K7) goes to NAME.cpu as
    `cpu_s = SECONDS` for pushpush.runtimes, replacing any record the deck made itself."""
    deck = os.path.join(work, name + ".sp")
    log = os.path.join(work, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    with open(log, "w") as f:
        p = subprocess.Popen(["ngspice", "-b", deck], cwd=work, stdout=f, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    with open(os.path.join(work, name + ".cpu"), "w") as f:
        f.write(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}\n")
    text = open(log).read()
    # "simulation interrupted" alone is a breakpoint's stop (benches/osc.sp stops once settled)
    # and "Error: measure" a control measure that found nothing (the stop's, guarded there);
    # "Warning from checkvalid" a control line that read no vector (its test went on false)
    bad = [l for l in text.splitlines()
           if l.lower().startswith("error") and not l.lower().startswith("error: measure")
           or "timestep too small" in l.lower() or "interrupted due to error" in l.lower()
           or l.startswith("Warning from checkvalid")]
    if p.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {deck} (exit {p.returncode}): {bad[:3]}; see {log}")
    return text


def command_setup(name, corner="tt", vdd=None, temp=None, upper=True):
    """Run folder and deck head for a command bench.

    Inside `signoff run` or `signoff sim` ($SIGNOFF_HEADER set): the folder is $SIGNOFF_DIR and the
    head includes signoff's header (models, .temp, vdd, iref, mismatch seed) and netlist (the
    leaf blocks), then the upper levels unless UPPER is False (a deck of benches/ includes them
    itself). Outside (make isf): build/NAME and this module's own
    header for CORNER, VDD, T. Returns (folder, head text, vdd, corner name).
    """
    upper = "\n".join(f".include {ROOT}/spice/{b}.spice" for b in UPPER) + "\n" if upper else ""
    if os.environ.get("SIGNOFF_HEADER"):
        d = spiceinit(os.environ["SIGNOFF_DIR"])
        head = (f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
                + upper)
        return d, head, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    c = corners()[corner]
    vdd = c["vdd"] if vdd is None else vdd
    d = workdir(name)
    require_extracted()
    return d, header(corner, vdd, temp) + leaf_includes() + upper, vdd, corner


def bench_text(name):
    """benches/NAME.sp with $ROOT made the project's root, as signoff reads a deck."""
    text = open(os.path.join(ROOT, "benches", name + ".sp")).read()
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", ROOT, text)


def osc_deck(head, code, vt, rcode=None, title=None):
    """benches/osc.sp, $ROOT made the project's root, with HEAD (models, options, leaf blocks)
    after its title line and CODE, VT (and the resonator code RCODE, else the band table's) set
    after its own lines: ngspice keeps the last .param of a name."""
    lines = bench_text("osc").splitlines()
    body = "\n".join(lines[1:]).rstrip()
    if not body.endswith("\n.end"):
        raise SimError("benches/osc.sp does not end with .end")
    over = f".param code={code} vt={vt}\n" + (f".param rcode={rcode}\n" if rcode is not None else "")
    return f"{title or lines[0]}\n{head}{body[:-len('.end')]}{over}.end\n"
