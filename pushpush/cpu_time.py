"""The CPU time of the ngspice run that calls it, written beside its deck (review K7).

A deck bench's .control ends with `shell python3 $ROOT/pushpush/cpu_time.py` (signoff puts the
project's root for $ROOT). This script walks up from its parent to the ngspice process, reads
that process's user and system time from /proc/PID/stat (all its threads; the benches run one),
and writes them as `cpu_s = SECONDS` to DECK.cpu, DECK being the .sp file on ngspice's command
line. What ngspice does after its .control ends (writing nothing more, exiting) is not counted.
A command bench's runs are counted by pushpush.sim.run_deck from the child's own rusage instead.
pushpush.runtimes sums the .cpu files. With no ngspice above it, or no deck on its command line,
it prints why and exits 1 (ngspice goes on; runtimes then names the deck with no CPU record).
"""
import os
import sys


def stat(pid):
    """(command name, parent pid, user + system seconds) of a process, from /proc/PID/stat."""
    text = open(f"/proc/{pid}/stat").read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()  # fields 3 on of proc(5)
    ticks = int(fields[11]) + int(fields[12])     # utime (14) and stime (15)
    return name, int(fields[1]), ticks / os.sysconf("SC_CLK_TCK")


def main():
    pid = os.getppid()
    while pid > 1:
        name, parent, seconds = stat(pid)
        if name == "ngspice":
            args = open(f"/proc/{pid}/cmdline").read().split("\0")
            decks = [a for a in args if a.endswith(".sp")]
            if not decks:
                print(f"cpu_time: ngspice (pid {pid}) has no .sp deck on its command line")
                return 1
            deck = os.path.join(os.readlink(f"/proc/{pid}/cwd"), decks[-1])
            with open(deck[:-3] + ".cpu", "w") as f:
                f.write(f"cpu_s = {seconds:.2f}\n")
            return 0
        pid = parent
    print("cpu_time: no ngspice process above this one")
    return 1


if __name__ == "__main__":
    sys.exit(main())
