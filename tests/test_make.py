import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = Path("build/netlist/band_driver.spice")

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
