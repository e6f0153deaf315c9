#!/usr/bin/env python3
"""Runs the compression deck on the sign-off command's netlist, with its own n260 table."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeas.channel import ROOT, includes, signoff_inputs  # noqa: E402
from rfmeas.runner import run_ngspice  # noqa: E402
from rfmeas.search import search_band, write_search_header  # noqa: E402

DECK = ROOT / "benches" / "compression.sp"


def main():
    header_text, cells, folder = signoff_inputs()
    header = folder / "compression_header.spice"
    header.write_text(header_text)

    # n260 table of this netlist, searched at 1.2 V and 27 C
    search = folder / "search"
    search.mkdir(parents=True, exist_ok=True)
    states = search_band("n260", write_search_header(header_text, search), cells, search)[0]
    table = folder / "table_n260.spice"
    table.write_text("".join(f".param code_a_s{state:02d}={a} code_b_s{state:02d}={b}\n"
                             for state, (a, b) in enumerate(states)))

    # the deck's own models, leaves and top give way to the run's
    lines = DECK.read_text().splitlines()
    body = [line for line in lines[1:]
            if not re.match(r"(?i)\s*\.(lib|temp)\b", line)
            and not re.match(r"(?i)\s*\.include\s+\.\./(build/netlist|spice)/", line)
            and not re.match(r"(?i)\s*\.param\s+vdd=", line)]
    body = [line.replace("../build/tables/typ_n260.spice", str(table)) for line in body]
    deck = folder / "compression.sp"
    deck.write_text("\n".join([lines[0], includes(header, cells).rstrip(), *body]) + "\n")

    log = run_ngspice(deck)
    figures = [line for line in log.splitlines() if line.startswith(("state ", "p1db_in_dbm = "))]
    if not any(line.startswith("p1db_in_dbm = ") for line in figures):
        raise SystemExit(f"compression: no p1db_in_dbm in {deck.with_suffix('.log')}")
    print("\n".join(figures))


if __name__ == "__main__":
    main()
