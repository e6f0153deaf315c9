#!/usr/bin/env python3
"""State table of one corner searched on the model: make lut BAND=n261 CORNER=tt."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeas.channel import standalone_inputs  # noqa: E402
from rfmeas.lut import make_lut  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="tt, ss, ff or a corner of the specification")
    parser.add_argument("--band", choices=("n261", "n260"), help="band whose entries are printed")
    parser.add_argument("--schematic", action="store_true", help="the load pair's schematic, not its extraction")
    parser.add_argument("--out", default="build/lut")
    options = parser.parse_args()

    view = "schematic" if options.schematic else "extracted"
    header_text, cells, folder = standalone_inputs(options.corner, Path(options.out) / options.corner, view)
    make_lut(header_text, cells, folder, f"Rigduo state table, corner {options.corner}, {view} load pair, "
             "searched on the model at 1.2 V and 27 C; written by benches/lut.py")
    table = (folder / "table.txt").read_text().splitlines()
    shown = [line for line in table if not line.startswith("#") and (not options.band or f" {options.band} " in line)]
    print("\n".join([line for line in table if line.startswith("# entry")] + shown))
    print(f"readable table {folder / 'table.txt'}, load file {folder / 'load.txt'}, "
          f"model parameters {folder / 'params.txt'}")


if __name__ == "__main__":
    main()
