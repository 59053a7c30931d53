"""Each bench's run time in the last signoff run, from its run folders (R6).

signoff writes one folder a run under build/signoff/NAME/spec/BENCH/; a run's time is read from
its files: from the command line signoff wrote first (*.cmd) to the newest file of the folder.
Prints, for each bench, the number of runs, the sum of their times (CPU time, one thread a run)
and the longest. A bench with no run folder is named as such; nothing is left out silently.
"""
import os
import sys


def run_seconds(folder):
    files = [os.path.join(folder, f) for f in os.listdir(folder)]
    starts = [os.path.getmtime(f) for f in files if f.endswith(".cmd")]
    if not starts:
        return None
    return max(os.path.getmtime(f) for f in files) - min(starts)


def main(spec="build/signoff/pushpush/spec"):
    if not os.path.isdir(spec):
        print(f"runtimes: no {spec}: signoff has not run")
        return 1
    benches = sorted(d for d in os.listdir(spec) if os.path.isdir(os.path.join(spec, d)))
    print("bench  runs  sum of run times (min)  longest run (min)")
    for bench in benches:
        times = []
        for root, dirs, files in os.walk(os.path.join(spec, bench)):
            if any(f.endswith(".cmd") for f in files):
                t = run_seconds(root)
                if t is not None:
                    times.append(t)
        if not times:
            print(f"{bench}  0  no run folder with a command line")
            continue
        print(f"{bench}  {len(times)}  {sum(times) / 60:.1f}  {max(times) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
