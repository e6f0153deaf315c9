#!/usr/bin/env python3
"""Phase and gain of the 16 n260 states at 39 GHz in one mismatch sample."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeas import read_raw, wrap180  # noqa: E402
from rfmeas.channel import LOGIC_HIGH, PORTS, alter_codes, code_sources, includes, run_ngspice, signoff_inputs  # noqa: E402
from rfmeas.search import search_band, write_search_header  # noqa: E402

FREQUENCY = 39e9


def main():
    header_text, cells, folder = signoff_inputs()

    # typical table from nominal devices
    search = folder / "search"
    search.mkdir(parents=True, exist_ok=True)
    nominal = write_search_header(header_text, search, nominal=True)
    states, frequencies, grid = search_band("n260", nominal, cells, search)
    centre = int(np.argmin(np.abs(frequencies - FREQUENCY)))
    nominal_phase = [np.degrees(np.angle(grid[a, b, centre, 1, 0])) for a, b in states]

    # This sample's devices. Identical extracted fingers run merged, as in the corner benches:
    # the operating points of the finger-by-finger netlist took minutes per state. Merged copies
    # share one length and width draw, which overstates that term of the mismatch.
    header = folder / "sample_header.spice"
    header.write_text(header_text)
    lines = ["* Rigduo n260 states, mismatch sample", includes(header, cells), PORTS, code_sources(LOGIC_HIGH),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for state, (code_a, code_b) in enumerate(states):
        lines += [alter_codes(code_a, code_b), "sp lin 3 38.9e9 39.1e9",
                  f"wrdata sample_{state:02d}.txt S_1_1 S_2_1 S_1_2 S_2_2", "destroy"]
    deck = folder / "sample.sp"
    deck.write_text("\n".join(lines + [".endc", ".end"]) + "\n")
    run_ngspice(deck)

    print("n260 table: " + " ".join(f"{a}/{b}" for a, b in states))
    for state in range(len(states)):
        network = read_raw(folder / f"sample_{state:02d}.txt")
        s21 = network.s[int(np.argmin(np.abs(network.f - FREQUENCY))), 1, 0]
        phase = nominal_phase[state] + float(wrap180(np.degrees(np.angle(s21)) - nominal_phase[state]))
        print(f"phase_s{state:02d}_deg = {phase:.4f}")
        print(f"gain_s{state:02d}_db = {20 * np.log10(abs(s21)):.4f}")


if __name__ == "__main__":
    main()
