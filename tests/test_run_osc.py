"""Tests of the argument checks of pushpush/run_osc.py (make osc). None runs a simulation: a
bad set must stop with exit 2 and one line on stderr before ngspice is started, which the
tests make sure of by replacing sim.run_deck with a function that fails the test."""
import pytest

from pushpush import run_osc, sim

GOOD = ["tt", "1.2", "27", "3", "0.54"]


@pytest.fixture(autouse=True)
def no_simulation(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("an argument check started a simulation")
    monkeypatch.setattr(sim, "run_deck", refuse)


def with_arg(position, value):
    argv = list(GOOD)
    argv[position] = value
    return argv


@pytest.mark.parametrize("argv, word", [
    (with_arg(0, "nokit_corner"), "corner"),
    (with_arg(3, "8"), "CODE"),
    (with_arg(3, "-1"), "CODE"),
    (with_arg(3, "2.5"), "CODE"),
    (with_arg(4, "1.5"), "VT"),
    (with_arg(4, "-0.1"), "VT"),
    (with_arg(1, "high"), "VDD"),
    (with_arg(2, "warm"), "T"),
    (GOOD[:4], "usage"),
])
def test_bad_arguments_exit_2_with_one_line(argv, word, capsys):
    assert run_osc.main(argv) == 2
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1 and word in lines[0]
    assert captured.out == ""


def test_a_good_set_parses():
    assert run_osc.parse(GOOD) == ("tt", 1.2, 27.0, 3, 0.54, 2.0)
    assert run_osc.parse(["ss_cold", "1.08", "-20", "7", "0.98"]) == ("ss_cold", 1.08, -20.0, 7, 0.98, 2.0)
    assert run_osc.parse(GOOD + ["1"])[5] == 1.0


def test_every_corner_of_the_limits_file_is_accepted():
    for corner in sim.corners():
        assert run_osc.parse([corner, "1.2", "27", "0", "0.1"])[0] == corner


def test_the_deck_sets_code_and_vt_after_its_own_param_line():
    deck = run_osc.osc_deck("tt", 1.2, 27.0, 7, 0.98)
    lines = deck.splitlines()
    codes = [k for k, l in enumerate(lines) if l.startswith(".param code=")]
    assert len(codes) == 2 and lines[codes[-1]] == ".param code=7 vt=0.98"
    assert lines[codes[-1] + 1] == ".end"
    assert lines[0].startswith("osc:") and lines[1].startswith(".lib ")
    assert ".temp 27.0" in lines and any(l.startswith(".param vdd=1.2 ") for l in lines)
