import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import icarus  # noqa: E402
import logic  # noqa: E402
import reset  # noqa: E402

CASE = ROOT / "tests" / "cases" / "logic"
PATCH = ROOT / "tests" / "faults" / "logic_frame_16_bits.patch"


def case_arguments(folder, table=CASE / "table.txt", params=CASE / "params.txt"):
    return ["--load", str(CASE / "load.txt"), "--table", str(table), "--params", str(params),
            "--model", str(CASE / "linear_model.sv"), "--out", str(folder)]


def printed_figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


# figure lines

def test_figures_are_read():
    text = "logic fail at 3.0 ns: something\nlogic.failures = 2\nlogic.entries_checked = 32\n"
    assert icarus.read_figures(text, "logic", logic.FIGURES) == {"failures": 2, "entries_checked": 32}


@pytest.mark.parametrize("text", [
    "logic.entries_checked = 32\n",
    "logic.failures =\nlogic.entries_checked = 32\n",
    "logic.failures = x\nlogic.entries_checked = 32\n",
    "logic.failures = 1.5\nlogic.entries_checked = 32\n",
    "logic.failures = -1\nlogic.entries_checked = 32\n",
    "logic.failures 0\nlogic.entries_checked = 32\n",
    "logic.failures = 0 extra\nlogic.entries_checked = 32\n",
    "logic.failures = 0\nlogic.failures = 0\nlogic.entries_checked = 32\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(icarus.BenchError):
        icarus.read_figures(text, "logic", logic.FIGURES)


def test_reset_figures_need_both_lines():
    with pytest.raises(icarus.BenchError):
        icarus.read_figures("reset.unknown_bits = 0\n", "reset", reset.FIGURES)


# benches on the clean register

def test_clean_register_passes_the_case(tmp_path, capsys):
    assert logic.main(case_arguments(tmp_path)) == 0
    assert printed_figures(capsys.readouterr().out) == {"failures": "0", "entries_checked": "32"}


def test_clean_register_passes_the_reset_test(tmp_path, capsys):
    assert reset.main(["--out", str(tmp_path)]) == 0
    assert printed_figures(capsys.readouterr().out) == {"unknown_bits": "0", "outputs_checked": "11"}


def test_table_with_another_phase_fails_its_entry(tmp_path, capsys):
    lines = (CASE / "table.txt").read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.split()[:1] == ["7"])
    fields = lines[index].split()
    fields[5] = f"{float(fields[5]) + 0.05:.3f}"
    lines[index] = " ".join(fields)
    table = tmp_path / "table.txt"
    table.write_text("\n".join(lines) + "\n")

    assert logic.main(case_arguments(tmp_path, table=table)) == 0
    output = capsys.readouterr().out
    assert printed_figures(output)["failures"] == "1"
    assert "entry 7 phase expected" in output


# checks that cannot run

def test_garbled_table_fails_without_figures(tmp_path, capsys):
    table = tmp_path / "table.txt"
    table.write_text((CASE / "table.txt").read_text().replace(" n261  3 ", " n261  3x ", 1))
    assert logic.main(case_arguments(tmp_path, table=table)) == 1
    assert printed_figures(capsys.readouterr().out) == {}


def test_model_that_stops_fails_without_figures(tmp_path, capsys):
    params = tmp_path / "params.txt"
    params.write_text("nothing here\n")
    assert logic.main(case_arguments(tmp_path, params=params)) == 1
    assert printed_figures(capsys.readouterr().out) == {}


def test_missing_input_fails(tmp_path, capsys):
    assert logic.main(case_arguments(tmp_path, params=tmp_path / "absent.txt")) == 1
    assert "absent.txt" in capsys.readouterr().err


# planted fault

def test_planted_fault_is_caught(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    shutil.copytree(ROOT / "rfmeas", tree / "rfmeas", ignore=shutil.ignore_patterns("__pycache__"))
    (tree / "benches").mkdir()
    for name in ("logic.py", "icarus.py", "logic_bench.sv"):
        shutil.copy(ROOT / "benches" / name, tree / "benches" / name)
    subprocess.run(["patch", "-p1", "-s", "-d", str(tree), "-i", str(PATCH)], check=True)

    result = subprocess.run([sys.executable, str(tree / "benches" / "logic.py"), *case_arguments(tmp_path / "run")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert int(printed_figures(result.stdout)["failures"]) > 0
