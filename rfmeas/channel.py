"""Deck pieces shared by the channel benches: code inputs, ngspice runs, corner headers."""

import os
import tomllib
from pathlib import Path

from .netlist import merge_copies

from .runner import run_ngspice  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "rigduo.spice"

# A schematic cells file leaves load_pair to the top level's own file. After an extracted pair,
# ngspice ignores this second definition.
LOAD_PAIR = ROOT / "spice" / "load_pair.spice"
NETLISTS = ROOT / "build" / "netlist"
EXTRACTED = ROOT / "build" / "extracted" / "load_pair.spice"

# the Makefile's prerequisites of the extraction, checked again for runs outside make
EXTRACTION_SOURCES = (ROOT / "build" / "mag" / "load_pair.gds", NETLISTS / "load.spice", NETLISTS / "rf_bias.spice",
                      LOAD_PAIR, ROOT / "signoff" / "load_pair.toml")
LIMITS = ROOT / "signoff" / "rigduo.limits.toml"
LEAVES = ("coupler", "load", "rf_bias", "dac5", "band_driver")
STATES = 16
BAND_BIT = {"n261": 0, "n260": 1}
CODE_BITS = 5
LOGIC_HIGH = 1.2

# dac5's ideal transfer: the ladder's vref code/32 halved and lifted by vref/3 by its span network
DAC_OFFSET = 1 / 3
DAC_STEP = 1 / 64

# RF ports, code inputs and the top instance
PORTS = """Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vport_in rf_in 0 dc 0 ac 1 portnum=1 z0=50
Vport_out rf_out 0 dc 0 ac 0 portnum=2 z0=50
Xdut rf_in rf_out a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 band vdd vref 0 rigduo
"""


def dac_level(code, vref):
    """Ideal dac5 output of a code, in volts."""
    return vref * (DAC_OFFSET + DAC_STEP * code)


def dac_lsb(vref):
    return vref * DAC_STEP


def code_sources(band_volts=0.0):
    lines = [f"V{name}{bit} {name}{bit} 0 0" for name in "ab" for bit in range(CODE_BITS)]
    return "\n".join(lines + [f"Vband band 0 {band_volts:g}"])


def code_bit_lines(name, indent):
    """Control lines that set the bit sources of DAC name from the control variable code_name."""
    lines = [f"{indent}let rest = code_{name}"]
    for bit in range(CODE_BITS):
        lines += [
            f"{indent}let level = (rest - 2 * floor(rest / 2)) * {LOGIC_HIGH}",
            f"{indent}alter V{name}{bit} dc = level",
            f"{indent}let rest = floor(rest / 2)",
        ]
    return "\n".join(lines)


def alter_codes(code_a, code_b, high=LOGIC_HIGH):
    """Control lines that set the DAC inputs to two codes (bit 4 is the MSB)."""
    lines = []
    for name, code in (("a", code_a), ("b", code_b)):
        for bit in range(CODE_BITS):
            lines.append(f"alter V{name}{bit} dc = {high * ((code >> bit) & 1):g}")
    return "\n".join(lines)


def includes(header, cells):
    # The drawn tap resistors are chains of rppd stripes, and the operating point of the cold and
    # fast corners found the nodes between stripes singular. A 1 TOhm shunt on every node keeps
    # the matrix regular and moved the search grid's S21 by less than 0.4% at ss_cold.
    return (f'.include "{Path(header).resolve()}"\n.include "{Path(cells).resolve()}"\n.include "{TOP}"\n'
            ".option rshunt=1e12\n")


def signoff_inputs():
    """Header text, cells path and run folder that the sign-off command gives a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not run by the sign-off command: {', '.join(missing)} unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    folder = Path(os.environ["SIGNOFF_DIR"])

    # an extraction lists every finger apart, which the corner benches need not simulate so
    cells = folder / "cells_merged.spice"
    cells.write_text(merge_copies(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    return header.read_text(), cells, folder


# stand-alone runs from make

SHORT_CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27},
    "ss": {"process": "ss", "vdd": 1.2, "temp": 27, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff": {"process": "ff", "vdd": 1.2, "temp": 27, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}


def corner(name):
    """A corner of the locked limits by name, or tt, ss and ff at 1.2 V and 27 C."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name in corners:
        return corners[name]
    if name in SHORT_CORNERS:
        return SHORT_CORNERS[name] | {"name": name, "params": {"vref": 1.2}}
    raise SystemExit(f"unknown corner {name!r}: use one of {', '.join([*corners, *SHORT_CORNERS])}")


def corner_header(entry):
    """The model header of a corner, in the form the sign-off command writes it."""
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = entry["process"]
    res, cap, hbt = (entry.get(part, "typ") for part in ("res", "cap", "hbt"))
    lines = [
        f".lib {folder}/cornerMOSlv.lib mos_{process}",
        f".lib {folder}/cornerMOShv.lib mos_{process}",
        f".lib {folder}/cornerRES.lib res_{res}",
        f".lib {folder}/cornerCAP.lib cap_{cap}",
        f".lib {folder}/cornerHBT.lib hbt_{hbt}",
        f".lib {folder}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
        f".include {folder}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def standalone_inputs(corner_name, folder, view="extracted"):
    """Header text, cells file and folder for a run outside the sign-off command. The cells hold the
    extracted load pair as the sign-off simulates it, or with view "schematic" the load pair's sheets."""
    if view not in ("extracted", "schematic"):
        raise ValueError(f"unknown load pair view {view!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner_name}\n" + corner_header(corner(corner_name)))
    netlists = [NETLISTS / f"{leaf}.spice" for leaf in LEAVES]
    missing = [str(path) for path in netlists if not path.exists()]
    if missing:
        raise SystemExit(f"netlists missing (run make netlists): {', '.join(missing)}")
    if view == "extracted":
        cells = extracted_cells(folder)
        print(f"netlist: extracted load_pair from {EXTRACTED}, parallel fingers merged as in the sign-off, "
              f"in {cells}")
    else:
        cells = folder / "cells.spice"
        cells.write_text("".join(path.read_text() for path in netlists))
        cells = cells.resolve()
        print(f"netlist: schematic load_pair from {LOAD_PAIR} and the leaf netlists, in {cells}")
    init = folder / ".spiceinit"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.write_text(kit.read_text() + "\nset num_threads=1\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())
    os.environ["PDK"] = "ihp-sg13g2"
    return header.read_text(), cells, folder


def extracted_cells(folder):
    """A cells file in folder with the extracted load pair ahead of every leaf schematic, so the top
    level's own load_pair is ignored. Parallel fingers are merged over the whole file, as
    signoff_inputs merges the sign-off's netlist."""
    if not EXTRACTED.is_file():
        raise SystemExit(f"missing {EXTRACTED}, the extracted load pair that the sign-off simulates: "
                         f"run make {EXTRACTED.relative_to(ROOT)} (the schematic is not used in its place)")
    built = EXTRACTED.stat().st_mtime
    newer = [str(path) for path in EXTRACTION_SOURCES if path.is_file() and path.stat().st_mtime > built]
    if newer:
        raise SystemExit(f"{EXTRACTED} is older than {', '.join(newer)}: run make {EXTRACTED.relative_to(ROOT)}")
    cells = Path(folder) / "cells_extracted.spice"
    cells.write_text(merge_copies(EXTRACTED.read_text() + "".join(
        (NETLISTS / f"{leaf}.spice").read_text() for leaf in LEAVES)))
    return cells.resolve()
