"""Each bench's CPU time and wall time in the last signoff run, from its run folders (R6, D7).

signoff writes one folder a run under build/signoff/NAME/spec/BENCH/. Every ngspice run in it or
in a folder below it, a deck benches' run.sp or a command bench's own decks, leaves its deck (NAME.sp, written just
before ngspice starts) and its log (NAME.log, last written when it ends): one ngspice run is one
thread, so the bench's CPU time is the sum of (log's time - deck's time) over its decks. Its wall
time runs from the first command line signoff wrote (*.cmd) to the newest file of its folders.
Prints, for each bench, the number of run folders and of ngspice runs, CPU-minutes and wall
minutes. A bench with no run folder, or a deck with no log, is named as such; nothing is left out
silently, and either makes the exit status 1.
"""
import os
import sys


def folder_times(folder):
    """(first .cmd time, newest file time, [seconds of each ngspice run], [decks with no log])
    of a run folder and every folder below it (a command bench may run its decks in folders of
    its own, as the band bench does)."""
    files = {}
    for root, dirs, names in os.walk(folder):
        for f in names:
            files[os.path.join(root, f)] = os.path.getmtime(os.path.join(root, f))
    starts = [t for f, t in files.items() if f.endswith(".cmd")]
    runs, missing = [], []
    for f, t in files.items():
        if f.endswith(".sp"):
            log = f[:-3] + ".log"
            if log in files:
                runs.append(max(0.0, files[log] - t))
            else:
                missing.append(f)
    return (min(starts) if starts else None), max(files.values(), default=None), runs, missing


def main(spec="build/signoff/pushpush/spec"):
    if not os.path.isdir(spec):
        print(f"runtimes: no {spec}: signoff has not run")
        return 1
    status = 0
    benches = sorted(d for d in os.listdir(spec) if os.path.isdir(os.path.join(spec, d)))
    print("bench  run folders  ngspice runs  CPU-min  wall-min")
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
        wall = (max(last) - min(first)) / 60
        print(f"{bench}  {folders}  {len(runs)}  {sum(runs) / 60:.1f}  {wall:.1f}")
        for m in missing:
            print(f"{bench}: {m} has no log: that run is not counted")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
