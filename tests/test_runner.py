import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rfmeas.runner import ERROR_LINE, NgspiceError, run_ngspice  # noqa: E402

DIVIDER = """* divider
V1 top 0 1
R1 top middle 1k
R2 middle 0 3k
.control
op
print v(middle)
.endc
.end
"""


def write_deck(folder, text, name="deck.sp"):
    deck = folder / name
    deck.write_text(text)
    return deck


def fake_ngspice(folder, monkeypatch, script):
    """Put a shell script named ngspice first on PATH."""
    tools = folder / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


# real ngspice, plain R and V decks

def test_clean_deck_returns_its_log(tmp_path):
    deck = write_deck(tmp_path, DIVIDER)
    text = run_ngspice(deck)
    assert "v(middle) = 7.500000e-01" in text
    assert (tmp_path / "deck.log").read_text() == text


def test_log_goes_where_asked(tmp_path):
    deck = write_deck(tmp_path, DIVIDER)
    run_ngspice(deck, tmp_path / "logs.txt")
    assert "v(middle)" in (tmp_path / "logs.txt").read_text()


def test_unknown_subcircuit_raises(tmp_path):
    deck = write_deck(tmp_path, "* missing cell\nV1 a 0 1\nX1 a 0 nosuchcell\n.op\n.end\n")
    with pytest.raises(NgspiceError, match="unknown subckt"):
        run_ngspice(deck)
    assert "nosuchcell" in (tmp_path / "deck.log").read_text()


def test_error_line_raises_although_exit_is_zero(tmp_path):
    # ngspice exits 0 after printing a missing vector, so only the log shows it
    deck = write_deck(tmp_path, "* missing vector\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n"
                                ".endc\n.end\n")
    with pytest.raises(NgspiceError, match="not available"):
        run_ngspice(deck)


def test_failed_measure_raises(tmp_path):
    deck = write_deck(tmp_path, "* measure out of range\nV1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nR1 a 0 1k\n"
                                ".control\ntran 0.1n 20n\nmeas tran late when v(a)=5 rise=1\n.endc\n.end\n")
    with pytest.raises(NgspiceError, match="failed"):
        run_ngspice(deck)


def test_non_zero_exit_raises(tmp_path):
    deck = write_deck(tmp_path, "* quits with 3\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit 3\n.endc\n.end\n")
    with pytest.raises(NgspiceError, match="exit 3"):
        run_ngspice(deck)


def test_missing_deck_raises(tmp_path):
    with pytest.raises(NgspiceError, match="no deck"):
        run_ngspice(tmp_path / "absent.sp")


# stand-in ngspice, no simulator needed

def test_runs_in_the_deck_folder_with_the_kit_and_one_thread(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "args $* in $(pwd) pdk $PDK threads $OMP_NUM_THREADS"\n')
    monkeypatch.setenv("PDK", "nokit")
    deck = write_deck(tmp_path, "* any\n")
    text = run_ngspice(deck)
    assert f"args -b deck.sp in {tmp_path.resolve()} pdk ihp-sg13g2 threads 1" in text


def test_silent_non_zero_exit_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 1\n")
    with pytest.raises(NgspiceError, match="exit 1"):
        run_ngspice(write_deck(tmp_path, "* any\n"))


def test_error_on_stderr_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "Error: could not find include file" >&2\n')
    with pytest.raises(NgspiceError, match="could not find"):
        run_ngspice(write_deck(tmp_path, "* any\n"))


def test_time_out_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exec sleep 5\n")
    with pytest.raises(NgspiceError, match="timed out"):
        run_ngspice(write_deck(tmp_path, "* any\n"), timeout=0.5)


def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="did not run"):
        run_ngspice(write_deck(tmp_path, "* any\n"))


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a 0 nosuch",
    "fatal: out of memory",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 1e-21: trouble with node a",
    "run simulation(s) aborted",
    "no such vector v(b)",
    "singular matrix:  check node a",
    "Warning: Model sg13_lv_nmos not found",
    "unable to open file models.lib",
    "undefined parameter [vdd]",
    "unable to find definition of model rppd",
    "can't evaluate vdd*2",
    "meas tran t1 when v(a)=5 rise=1 failed!",
])
def test_fault_lines_match(line):
    assert ERROR_LINE.search(line)


@pytest.mark.parametrize("line", [
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Note: Simulation executed from .control section",
    "settle_quarter_lsb_ns = 42.595",
    "point 0.5 0.25",
])
def test_ordinary_lines_pass(line):
    assert not ERROR_LINE.search(line)
