"""pushpush.runtimes: each bench's CPU and wall minutes from its run folders (R6, D7)."""
import os

from pushpush import runtimes


def touch(path, t):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("x\n")
    os.utime(path, (t, t))


def test_decks_in_a_command_benchs_own_folders_are_counted(tmp_path, capsys):
    run = tmp_path / "spec" / "band" / "tt"
    touch(str(run / "command.log.cmd"), 1000)
    touch(str(run / "c0" / "osc.sp"), 1000)
    touch(str(run / "c0" / "osc.log"), 1060)      # 1 min
    touch(str(run / "c1" / "osc.sp"), 1000)
    touch(str(run / "c1" / "osc.log"), 1120)      # 2 min
    touch(str(run / "command.log"), 1180)
    assert runtimes.main(str(tmp_path / "spec")) == 0
    line = [l for l in capsys.readouterr().out.splitlines() if l.startswith("band ")][0]
    assert line.split() == ["band", "1", "2", "3.0", "3.0"]


def test_a_deck_with_no_log_is_named_and_fails(tmp_path, capsys):
    run = tmp_path / "spec" / "tune" / "tt"
    touch(str(run / "run.log.cmd"), 1000)
    touch(str(run / "run.sp"), 1000)
    assert runtimes.main(str(tmp_path / "spec")) == 1
    assert "has no log" in capsys.readouterr().out


def test_no_run_folder_fails(tmp_path, capsys):
    assert runtimes.main(str(tmp_path / "missing")) == 1
