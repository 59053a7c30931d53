"""pushpush.runtimes: each bench's CPU minutes from its runs' own records, and wall minutes from
its run folders (R6, D7, K7); pushpush.cpu_time reads a process's CPU time from /proc."""
import os

from pushpush import cpu_time, runtimes


def touch(path, t, text="x\n"):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)
    os.utime(path, (t, t))


def run(folder, name, t0, t1, cpu_s=None):
    """An ngspice run's deck, log and (unless cpu_s is None) CPU record."""
    touch(str(folder / f"{name}.sp"), t0)
    touch(str(folder / f"{name}.log"), t1)
    if cpu_s is not None:
        touch(str(folder / f"{name}.cpu"), t1, f"cpu_s = {cpu_s}\n")


def test_cpu_comes_from_the_records_and_wall_from_the_folders(tmp_path, capsys):
    folder = tmp_path / "spec" / "band" / "tt"
    touch(str(folder / "command.log.cmd"), 1000)
    run(folder / "c0", "osc", 1000, 1120, cpu_s=60)     # 2 min of wall, 1 CPU-min
    run(folder / "c1", "osc", 1000, 1120, cpu_s=30)
    touch(str(folder / "command.log"), 1180)
    assert runtimes.main(str(tmp_path / "spec")) == 0
    out = capsys.readouterr().out.splitlines()
    line = [l for l in out if l.startswith("band ")][0]
    assert line.split()[:5] == ["band", "1", "2", "1.5", "3.0"]
    assert [l for l in out if l.startswith("all benches")][0].startswith("all benches  CPU 1.5 min")


def test_a_deck_with_no_log_is_named_and_fails(tmp_path, capsys):
    folder = tmp_path / "spec" / "tune" / "tt"
    touch(str(folder / "run.log.cmd"), 1000)
    touch(str(folder / "run.sp"), 1000)
    assert runtimes.main(str(tmp_path / "spec")) == 1
    assert "has no log" in capsys.readouterr().out


def test_a_run_with_no_cpu_record_is_named_and_fails(tmp_path, capsys):
    folder = tmp_path / "spec" / "osc" / "tt"
    touch(str(folder / "run.log.cmd"), 1000)
    run(folder, "run", 1000, 1200)
    assert runtimes.main(str(tmp_path / "spec")) == 1
    assert "has no CPU record" in capsys.readouterr().out


def test_an_unreadable_cpu_record_fails(tmp_path, capsys):
    folder = tmp_path / "spec" / "osc" / "tt"
    touch(str(folder / "run.log.cmd"), 1000)
    run(folder, "run", 1000, 1200)
    touch(str(folder / "run.cpu"), 1200, "cpu time: lots\n")
    assert runtimes.main(str(tmp_path / "spec")) == 1
    assert "holds no 'cpu_s = SECONDS' line" in capsys.readouterr().out


def test_over_budget_is_printed_and_does_not_fail(tmp_path, capsys):
    folder = tmp_path / "spec" / "mode" / "tt"
    touch(str(folder / "command.log.cmd"), 1000)
    run(folder, "m0", 1000, 1200, cpu_s=60 * (runtimes.BUDGET_CPU_MIN["mode"] + 1))
    assert runtimes.main(str(tmp_path / "spec")) == 0
    assert [l for l in capsys.readouterr().out.splitlines() if l.startswith("mode ")][0].endswith("over")


def test_no_run_folder_fails(tmp_path, capsys):
    assert runtimes.main(str(tmp_path / "missing")) == 1


def test_cpu_time_reads_this_process():
    name, parent, seconds = cpu_time.stat(os.getpid())
    assert parent == os.getppid() and seconds >= 0 and name
