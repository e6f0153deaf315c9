import os
import shutil
import subprocess
from pathlib import Path

import pytest

from rfmeas import channel

ROOT = Path(__file__).resolve().parent.parent
NETLIST = Path("build/netlist/band_driver.spice")
EXTRACTED = channel.EXTRACTED.relative_to(ROOT)
EXTRACT = "signoff extract signoff/load_pair.toml load_pair"
SOURCES = [path.relative_to(ROOT) for path in channel.EXTRACTION_SOURCES]
LEAF_NETLISTS = [Path("build/netlist") / f"{leaf}.spice" for leaf in channel.LEAVES]

# xschem stand-in that writes the start of a netlist, prints a message and exits
HALF_NETLIST = """#!/bin/sh
while [ $# -gt 0 ]; do
  case "$1" in
    -o) out=$2; shift ;;
    -N) name=$2; shift ;;
  esac
  shift
done
printf '.subckt band_driver band sw vdd vss\\n' > "$out/$name"
echo "{message}"
exit {status}
"""


@pytest.fixture
def tree(tmp_path):
    """The Makefile and the sheet inputs of band_driver, in a folder of their own."""
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copy(ROOT / "requirements.txt", tmp_path)
    (tmp_path / "xschem").mkdir()
    for path in [ROOT / "xschem" / "band_driver.sch", ROOT / "xschem" / "xschemrc", *ROOT.glob("xschem/*.sym")]:
        shutil.copy(path, tmp_path / "xschem")
    return tmp_path


@pytest.fixture
def project(tmp_path):
    """Empty stand-ins for every input of the bench targets, and a kit folder, in a folder of their own."""
    shutil.copy(ROOT / "Makefile", tmp_path)
    inputs = ["requirements.txt", "mag/load_pair.tcl", "spice/load_pair.spice", "signoff/load_pair.toml",
              "rtl/beam_state.sv", "benches/beam_state_cosim.sv", "xschem/xschemrc"]
    inputs += [f"xschem/{leaf}.sch" for leaf in channel.LEAVES]
    for name in inputs:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).touch()
    (tmp_path / "kit" / "ihp-sg13g2").mkdir(parents=True)
    return tmp_path


def built(folder):
    """Every product ahead of the extraction made after its inputs, and the extraction after them."""
    products = [*LEAF_NETLISTS, Path("build/mag/load_pair.gds"), Path("build/venv/.done"),
                Path("build/logic/beam_state.vvp")]
    for path in folder.rglob("*"):
        if path.is_file():
            os.utime(path, (1000, 1000))
    for name in products:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("* built\n")
        os.utime(folder / name, (2000, 2000))
    (folder / EXTRACTED).parent.mkdir(parents=True, exist_ok=True)
    (folder / EXTRACTED).write_text("* extracted\n")
    os.utime(folder / EXTRACTED, (3000, 3000))


def make(folder, *goals, pdk_root=None, path=None):
    environment = {key: value for key, value in os.environ.items() if key not in ("PDK_ROOT", "MAKEFLAGS")}
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run(["make", *goals], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=20)


def fake_xschem(folder, status, message):
    tools = folder / "tools"
    tools.mkdir()
    program = tools / "xschem"
    program.write_text(HALF_NETLIST.format(status=status, message=message))
    program.chmod(0o755)
    return tools


def test_netlist_stops_without_pdk_root(tree):
    done = make(tree, str(NETLIST))
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stdout + done.stderr
    assert not (tree / NETLIST).exists()
    assert not (tree / "build" / "netlist").exists()


def test_netlist_stops_without_the_kit(tree):
    done = make(tree, str(NETLIST), pdk_root=tree / "nokit")
    assert done.returncode != 0
    assert "no ihp-sg13g2 kit" in done.stdout + done.stderr
    assert not (tree / NETLIST).exists()


@pytest.mark.parametrize("status, message", [(1, "killed"), (0, "Symbol not found: nosuch.sym")])
def test_failed_netlist_leaves_nothing(tree, status, message):
    (tree / "kit" / "ihp-sg13g2").mkdir(parents=True)
    tools = fake_xschem(tree, status, message)

    # a stale netlist from an earlier run must go as well
    (tree / NETLIST).parent.mkdir(parents=True)
    (tree / NETLIST).write_text("* stale\n")
    os.utime(tree / NETLIST, (0, 0))

    done = make(tree, str(NETLIST), pdk_root=tree / "kit", path=tools)
    assert done.returncode != 0
    assert not (tree / NETLIST).exists()
    assert not list((tree / NETLIST).parent.glob("*.spice*"))


def test_python_tests_need_no_kit(tree):
    done = make(tree, "-n", "test")
    assert done.returncode == 0, done.stderr
    assert "pytest" in done.stdout


@pytest.mark.parametrize("goal, bench", [("sparams", "sparams.py"), ("lut", "lut.py"), ("beam", "beam.py"),
                                         ("control_step", "control_step.py"), ("pex", "pex.py")])
def test_benches_extract_the_load_pair_first(project, goal, bench):
    done = make(project, "-n", goal, pdk_root=project / "kit")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    extract = [index for index, line in enumerate(lines) if EXTRACT in line]
    run = [index for index, line in enumerate(lines) if f"benches/{bench}" in line]
    assert extract and run
    assert extract[0] < run[0]


def test_extraction_is_kept_while_current(project):
    built(project)
    done = make(project, "-n", "sparams", pdk_root=project / "kit")
    assert done.returncode == 0, done.stderr
    assert EXTRACT not in done.stdout
    assert "benches/sparams.py" in done.stdout


@pytest.mark.parametrize("source", SOURCES, ids=str)
def test_extraction_follows_its_sources(project, source):
    built(project)
    (project / source).parent.mkdir(parents=True, exist_ok=True)
    (project / source).touch()
    os.utime(project / source, (4000, 4000))
    done = make(project, "-n", str(EXTRACTED), pdk_root=project / "kit")
    assert done.returncode == 0, done.stderr
    assert EXTRACT in done.stdout


# stand-ins for the extraction step: a partial netlist and a failure, or success with no netlist
PARTIAL_EXTRACTION = """#!/bin/sh
printf '.subckt load_pair ta\\n' > build/extracted/load_pair.spice
echo "lvs: load_pair does not match"
exit 1
"""
NO_EXTRACTION = """#!/bin/sh
echo "extracted"
exit 0
"""


@pytest.mark.parametrize("script, reason", [(PARTIAL_EXTRACTION, "signoff extract of load_pair failed"),
                                            (NO_EXTRACTION, "signoff extract wrote no")],
                         ids=["partial", "none"])
def test_failed_extraction_leaves_nothing(project, script, reason):
    built(project)
    os.utime(project / "build/mag/load_pair.gds", (4000, 4000))
    program = project / "extract_stand_in"
    program.write_text(script)
    program.chmod(0o755)

    done = make(project, f"SIGNOFF={program}", "sparams", pdk_root=project / "kit")
    assert done.returncode != 0
    assert reason in done.stderr
    assert "benches/sparams.py" not in done.stdout
    assert not (project / EXTRACTED).exists()


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    """Leaf netlists, an extraction with two parallel fingers and a kit init file, under tmp_path."""
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    for leaf in channel.LEAVES:
        (netlists / f"{leaf}.spice").write_text(f".subckt {leaf} a b\nR1 a b 1k\n.ends {leaf}\n")
    extracted = tmp_path / "build" / "extracted" / "load_pair.spice"
    extracted.parent.mkdir(parents=True)
    extracted.write_text(".subckt load_pair ta vss\n"
                         "X0 ta g vss vss sg13_lv_nmos w=1u l=0.13u m=1\n"
                         "X1 ta g vss vss sg13_lv_nmos w=1u l=0.13u m=1\n"
                         ".ends load_pair\n")
    init = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* kit init\n")

    monkeypatch.setattr(channel, "ROOT", tmp_path)
    monkeypatch.setattr(channel, "NETLISTS", netlists)
    monkeypatch.setattr(channel, "EXTRACTED", extracted)
    monkeypatch.setattr(channel, "EXTRACTION_SOURCES", (netlists / "load.spice", netlists / "rf_bias.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    for path in netlists.iterdir():
        os.utime(path, (1000, 1000))
    os.utime(extracted, (2000, 2000))
    return tmp_path


def test_standalone_inputs_name_the_extraction(inputs, capsys):
    _, cells, _ = channel.standalone_inputs("typ", inputs / "run")
    text = cells.read_text()
    assert text.startswith(".subckt load_pair ")
    assert "X0 ta g vss vss sg13_lv_nmos w=1u l=0.13u m=2" in text
    assert "X1 " not in text
    assert all(f".subckt {leaf} " in text for leaf in channel.LEAVES)
    printed = capsys.readouterr().out
    assert "extracted load_pair" in printed
    assert str(channel.EXTRACTED) in printed


def test_missing_extraction_is_not_replaced_by_the_schematic(inputs):
    channel.EXTRACTED.unlink()
    with pytest.raises(SystemExit, match="missing .*load_pair.spice.*run make build/extracted/load_pair.spice"):
        channel.standalone_inputs("typ", inputs / "run")
    assert not list((inputs / "run").glob("cells*"))


def test_old_extraction_is_refused(inputs):
    os.utime(channel.NETLISTS / "load.spice", (3000, 3000))
    with pytest.raises(SystemExit, match="is older than .*load.spice"):
        channel.standalone_inputs("typ", inputs / "run")


def test_schematic_view_is_asked_for_by_name(inputs, capsys):
    channel.EXTRACTED.unlink()
    _, cells, _ = channel.standalone_inputs("typ", inputs / "run", "schematic")
    assert ".subckt load_pair" not in cells.read_text()
    assert "schematic load_pair" in capsys.readouterr().out
