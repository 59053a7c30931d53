# CI's CPU minutes were wall minutes, and every run went to 20 ns

- **What failed (review K7):** pushpush.runtimes took each ngspice run's CPU time as the span
  from its deck's write to its log's last write. When more runs share the 8 cores than there are
  cores, for example when isf's six pulse runs meet signoff's own runs, that span counts the
  wait as work. The CI run of 9bf0b1e printed isf at 330.7 CPU-min where isf's own count of its
  children's CPU time (getrusage) was 236.6. Each osc, mode and band run also went to 20 ns
  after it had settled. This note covers only the CPU count and the osc deck's stop; the
  architecture's budget (60 wall-min, 240 CPU-min for the whole .ci/run) is in the README's
  Time table.
- **Cause:** signoff starts a deck bench's ngspice itself, so the project never sees its exit
  status or its rusage. ngspice-45's `rusage all` gives no CPU time on this build: "Total
  elapsed time" and "Total analysis time" are both wall time. A run with 10 busy loops on the 8
  cores (2026-12-23) printed 110.6 s for both, while /usr/bin/time gave 84.5 s user and 12.7 s
  system.
- **Fix:**
  - *Deck benches.* The .control of benches/tune.sp and benches/osc.sp ends with `shell
    python3 $ROOT/pushpush/cpu_time.py`. signoff puts the project's root for $ROOT. The script
    walks up from its parent process to ngspice and reads that process's utime and stime from
    /proc/PID/stat, all threads included. It writes them as `cpu_s = SECONDS` into DECK.cpu,
    beside the deck named on ngspice's command line.
  - *Command benches* (isf, mode, band). pushpush.sim.run_deck waits for its ngspice child with
    os.wait4 and writes the child's own ru_utime + ru_stime into NAME.cpu.
  - *runtimes.* It sums the .cpu records. A deck with no log, no record, or a record it cannot
    read is named, and the exit status is 1. Wall time is still read from the run folders. The
    whole run's wall time and CPU total are printed against the architecture's 60 min and
    240 CPU-min. Each bench's CPU budget is printed beside it: its runs at their measured
    single-run cost.
  - *osc deck.* benches/osc.sp stops once settled. From 14 ns, at each whole ns, it tests that
    the cores are in quadrature and that the last two 1 ns windows agree. The quantities
    compared are the mean of |v| of the output and of both cores, ten output periods, and the
    I-to-Q delay. If they agree, the run stops there and says stop=settled in its raw file's
    title. pushpush.measure.run_stop then reads that run's last time as its stop time, and
    every validity test of the bench applies as before. The osc bench, the mode bench and the
    band bench all run this deck (the last two through pushpush.sim.osc_deck and
    pushpush.mode). tune.sp is not stopped early: its rows read start-up at ss_cold, the tail
    current over the last 2 ns and the swing, and its band ends do not settle by 20 ns.
- **Traps found on the way:**
  - In an ngspice control line, `<` and `>` redirect input and output. So `let x = a < b`
    leaves x undefined, with "Warning from checkvalid", which signoff counts as an error. The
    deck uses lt and gt.
  - A control measure on `v(a,b)` finds no vector. The deck forms the differences with let
    first.
  - The I-to-Q delay from trig/targ comes out as d or d - T. The deck takes it into one period.
  - The peak-to-peak of a 1 ns window follows the envelope's last peaks, not its mean. A run
    stopped at 15 ns on peak-to-peak (0.24 % apart) failed the bench's own test, because its
    mean envelopes were 2.06 % apart. The deck now compares the mean of |v|.
  - The envelope creeps by 0.5 to 0.65 % a ns up to 20 ns at tt. Ten output periods move
    about 1.2e-4 from one ns to the next. With 0.5 % and 1e-4, the signoff run below went on
    to 20 ns. The deck now allows 0.8 % and 2e-4 (4 MHz), inside the bench's own 1 %.
- **Runs that show it:** `signoff sim signoff/pushpush.toml osc --corner tt --samples 0`
  (2026-12-23) left run.cpu = 338 s beside run.sp before the stop, with three isf runs sharing
  the cores. The same command on one seed, before and after the stop: 346 s to 20 ns, and 262 s
  stopped at 16 ns. The figures of both are in the README's Time section.
