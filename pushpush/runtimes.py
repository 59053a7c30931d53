"""Each bench's CPU time and wall time in the last signoff run, from its run folders (R6, D7, K7).

signoff writes one folder a run under build/signoff/NAME/spec/BENCH/. Every ngspice run in it or
in a folder below it (a deck bench's run.sp, or a command bench's own decks, as the band bench
keeps in folders of its own) leaves its deck (NAME.sp), its log (NAME.log) and a record of its
own CPU time, user and system, NAME.cpu (`cpu_s = SECONDS`): a deck bench's .control writes it
from /proc at its end (pushpush/cpu_time.py), a command bench's runs get it from the child's
rusage (pushpush.sim.run_deck). A bench's CPU time is the sum of its records; its wall time runs
from the first command line signoff wrote (*.cmd) to the newest file of its folders. The whole
run's wall time is the span over every bench, the time signoff took to simulate them.

Prints, for each bench, the number of run folders and of ngspice runs, CPU-minutes, wall
minutes and its budget, then the totals against the architecture's budget (Budgets: simulation,
240 CPU-min and 60 wall-min for the whole .ci/run). A bench with no run folder, or a deck with
no log or no CPU record, is named as such and makes the exit status 1; nothing is left out
silently. A bench over its budget, or a total over the architecture's, is printed as over and
does not change the exit status: signoff/pending carries it (time_budget).
"""
import os
import re
import sys

# Each bench's CPU budget in minutes: its runs, each at its measured single-run cost, no margin.
# RUN_CPU_MIN: one 20 ns run of the whole oscillator on the extracted core, 2 ps, trapezoidal at
# reltol 1e-3 with KLU, tt: 65.7 CPU-s (`make osc CODE=7 VT=0.1`, 2026-12-24, beside two isf
# chains; README, Time). A run that stops once settled costs less (benches/osc.sp). isf: its own
# count of its runs' CPU time, with its two settled-sensitivity runs, `signoff sim
# signoff/pushpush.toml isf` at tt and at ss_hot, each alone (1 ps, 2026-12-24).
RUN_CPU_MIN = 65.7 / 60
ISF_TT, ISF_SS_HOT = 42.5, 53.0
BUDGET_CPU_MIN = {
    "tune": 5 * 3 * RUN_CPU_MIN,    # five corners, three 20 ns runs in one deck
    "osc": 31 * RUN_CPU_MIN,        # tt: the nominal run and the 30 mismatch samples
    "mode": 2 * 6 * RUN_CPU_MIN,    # tt and ss_cold, six starts each
    "band": 16 * RUN_CPU_MIN,       # tt, every core code at both VT ends
    "isf": ISF_TT + ISF_SS_HOT,     # tt and ss_hot
}
TOTAL_CPU_MIN, TOTAL_WALL_MIN = 240, 60    # architecture, Budgets: the whole .ci/run


def cpu_seconds(path):
    """The seconds of a .cpu record; None if it has no `cpu_s = NUMBER` line."""
    m = re.search(r"^cpu_s = ([0-9.eE+-]+)\s*$", open(path).read(), re.M)
    return float(m.group(1)) if m else None


def folder_times(folder):
    """(first .cmd time, newest file time, [CPU seconds of each ngspice run], [what is missing])
    of a run folder and every folder below it."""
    files = {}
    for root, dirs, names in os.walk(folder):
        for f in names:
            files[os.path.join(root, f)] = os.path.getmtime(os.path.join(root, f))
    starts = [t for f, t in files.items() if f.endswith(".cmd")]
    runs, missing = [], []
    for f in files:
        if f.endswith(".sp"):
            log, cpu = f[:-3] + ".log", f[:-3] + ".cpu"
            if log not in files:
                missing.append(f"{f} has no log")
            elif cpu not in files:
                missing.append(f"{f} has no CPU record ({os.path.basename(cpu)})")
            elif (s := cpu_seconds(cpu)) is None:
                missing.append(f"{cpu} holds no 'cpu_s = SECONDS' line")
            else:
                runs.append(s)
    return (min(starts) if starts else None), max(files.values(), default=None), runs, missing


def main(spec="build/signoff/pushpush/spec"):
    if not os.path.isdir(spec):
        print(f"runtimes: no {spec}: signoff has not run")
        return 1
    status = 0
    benches = sorted(d for d in os.listdir(spec) if os.path.isdir(os.path.join(spec, d)))
    print("bench  run folders  ngspice runs  CPU-min  wall-min  CPU budget")
    cpu_all, first_all, last_all = 0.0, [], []
    for bench in benches:
        first, last, runs, missing, folders = [], [], [], [], 0
        for root, dirs, files in os.walk(os.path.join(spec, bench)):
            if any(f.endswith(".cmd") for f in files):
                dirs.clear()  # the run folder's own subfolders are read with it
                folders += 1
                t0, t1, r, m = folder_times(root)
                first.append(t0)
                last.append(t1)
                runs += r
                missing += m
        if not folders:
            print(f"{bench}  0  no run folder with a command line")
            status = 1
            continue
        cpu, wall = sum(runs) / 60, (max(last) - min(first)) / 60
        cpu_all += cpu
        first_all.append(min(first))
        last_all.append(max(last))
        budget = BUDGET_CPU_MIN.get(bench)
        over = "" if budget is None or cpu <= budget else "  over"
        print(f"{bench}  {folders}  {len(runs)}  {cpu:.1f}  {wall:.1f}  "
              f"{'none set' if budget is None else f'{budget:.1f}'}{over}")
        for m in missing:
            print(f"{bench}: {m}: that run is not counted")
            status = 1
    if first_all:
        wall_all = (max(last_all) - min(first_all)) / 60
        plan = sum(BUDGET_CPU_MIN.values())
        print(f"all benches  CPU {cpu_all:.1f} min (the architecture's budget {TOTAL_CPU_MIN} for "
              f"the whole CI run{', over' if cpu_all > TOTAL_CPU_MIN else ''}; the benches' "
              f"budgets sum to {plan:.1f}{', over' if plan > TOTAL_CPU_MIN else ''}), wall "
              f"{wall_all:.1f} min from the first bench's start to the last one's end (the "
              f"architecture's {TOTAL_WALL_MIN} for the whole CI run)")
    return status


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
