"""Corner headers, run folders and ngspice runs for the block benches."""

import argparse
import concurrent.futures
import os
import re
import resource
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rfmeas.runner import NgspiceError, run_ngspice  # noqa: E402

BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "netlist"
RESULTS = ROOT / "build" / "blocks"

PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

# name: process, temperature, vdd
CORNERS = {
    "typ": ("tt", 27, 1.2),
    "ss_cold": ("ss", -40, 1.08),
    "ss_hot": ("ss", 85, 1.08),
    "ff_cold": ("ff", -40, 1.32),
    "ff_hot": ("ff", 85, 1.08),
}


def options(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--netlist", type=Path,
                        help="one file with every leaf subcircuit (build/dev/cells.spice while the leaves are drawn); "
                             "default: the xschem netlists in build/netlist")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    return parser


# crossings of the ranges: MOS and passives from opposite ends, the supply at its low end
CROSSINGS = {
    "ss_cold_bcs": ("ss", -40, 1.08, "bcs"),
    "ff_hot_wcs": ("ff", 85, 1.08, "wcs"),
    "ff_wcs": ("ff", 27, 1.2, "wcs"),
    "ss_bcs": ("ss", 27, 1.2, "bcs"),
}


def header(process, temp, vdd, passive=None, vref=1.2):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    passive = passive or PASSIVES[process]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerHBT.lib hbt_{passive}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vref={vref}",
    ]
    return "\n".join(lines) + "\n"


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise SystemExit(f"no subcircuit {name} in the leaf netlist")
    return match[0]


def leaves(names, netlist):
    """The named leaf subcircuits as one text, from one combined file or from build/netlist."""
    if netlist:
        text = netlist.read_text()
        return "\n".join(subcircuit(text, name) for name in names) + "\n"
    parts = []
    for name in names:
        path = NETLISTS / f"{name}.spice"
        if not path.exists():
            raise SystemExit(f"{path} is missing: netlist the leaves first, or pass --netlist")
        parts.append(subcircuit(path.read_text(), name))
    return "\n".join(parts) + "\n"


def prepare(bench, label, corner_header, netlist, edit=None, root=RESULTS):
    """Write the run folder of one corner: the deck with this header and these leaves in place of its own."""
    folder = Path(root) / bench / label
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    (folder / "header.spice").write_text(corner_header)

    deck, names, header_placed = [], [], False
    lines = (BENCHES / f"{bench}.sp").read_text().split("\n")
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word in (".lib", ".temp") or re.match(r"(?i)\.param\s+(vdd|vref)\s*=", line):
            if not header_placed:
                deck.append(".include header.spice")
                header_placed = True
            continue
        include = re.match(r"(?i)\.include\s+(\S+)", line)
        if include:
            path = (BENCHES / include[1]).resolve()
            if path.parent == NETLISTS:
                if not names:
                    deck.append(".include cells.spice")
                names.append(path.stem)
                continue
            line = f".include {path}"
        deck.append(line)

    cells = leaves(names, netlist)
    if edit:
        cells = edit(cells)
    (folder / "cells.spice").write_text(cells)
    (folder / "deck.sp").write_text("\n".join([lines[0], *deck]))
    return folder


def run(folder):
    """Run the deck of one run folder and return its log, kept as run.log."""
    try:
        return run_ngspice(Path(folder) / "deck.sp", Path(folder) / "run.log")
    except NgspiceError as error:
        raise SystemExit(str(error)) from None


def run_all(folders, jobs=2):
    """Run the decks a few at a time, since other jobs share the machine, and return their logs in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run, folders))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def points(log, width):
    """Rows of numbers that a deck echoed after the word 'point'."""
    rows = [line.split()[1:] for line in log.split("\n") if line.startswith("point ")]
    if not rows or any(len(row) != width for row in rows):
        raise SystemExit("the deck printed no points, or points of the wrong width")
    return [[float(value) for value in row] for row in rows]


def write_table(name, lines):
    RESULTS.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines) + "\n"
    (RESULTS / f"{name}.txt").write_text(text)
    print(text, end="")
