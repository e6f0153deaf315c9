#!/usr/bin/env python3
"""Phase and gain of the 16 n260 states at 39 GHz in one mismatch sample."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeas import read_raw, wrap180  # noqa: E402
from rfmeas.channel import LOGIC_HIGH, PORTS, alter_codes, code_sources, includes, run_ngspice, signoff_inputs  # noqa: E402
from rfmeas.netlist import mos_count  # noqa: E402
from rfmeas.search import search_band, write_search_header  # noqa: E402

FREQUENCY = 39e9

# With every finger apart the matrix is about eight times larger (12k equations). Sparse 1.3
# spent seconds reordering it at each operating point, and under mismatch Newton needs up to
# about 230 iterations, so the default itl1 of 100 sent many states into gmin stepping of 1000
# iterations and more. KLU and a longer first Newton run give the same S-parameters (within
# 1e-4 degrees) in a fraction of the time.
SAMPLE_OPTIONS = ".option klu itl1=400"


def main():
    header_text, merged, folder = signoff_inputs()
    extracted = Path(os.environ["SIGNOFF_NETLIST"])

    # typical table from nominal devices
    search = folder / "search"
    search.mkdir(parents=True, exist_ok=True)
    nominal = write_search_header(header_text, search, nominal=True)
    states, frequencies, grid = search_band("n260", nominal, merged, search)
    centre = int(np.argmin(np.abs(frequencies - FREQUENCY)))
    nominal_phase = [np.degrees(np.angle(grid[a, b, centre, 1, 0])) for a, b in states]

    # This sample's devices. The kit draws l and w once per instance and m copies share that draw,
    # so the sample runs the extraction as it stands, with every drawn finger its own instance.
    instances, copies = mos_count(extracted.read_text())
    print(f"MOS instances: {instances} in the sample netlist ({copies} copies), "
          f"{mos_count(merged.read_text())[0]} in the table search's")
    header = folder / "sample_header.spice"
    header.write_text(header_text)
    pairs = list(dict.fromkeys(states))
    lines = ["* Rigduo n260 states, mismatch sample", includes(header, extracted), SAMPLE_OPTIONS, PORTS,
             code_sources(LOGIC_HIGH), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code_a, code_b in pairs:
        lines += [alter_codes(code_a, code_b), f"sp lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"wrdata sample_{code_a:02d}_{code_b:02d}.txt S_1_1 S_2_1 S_1_2 S_2_2", "destroy"]
    deck = folder / "sample.sp"
    deck.write_text("\n".join(lines + [".endc", ".end"]) + "\n")
    run_ngspice(deck)

    print("n260 table: " + " ".join(f"{a}/{b}" for a, b in states))
    for state, (code_a, code_b) in enumerate(states):
        network = read_raw(folder / f"sample_{code_a:02d}_{code_b:02d}.txt")
        s21 = network.s[int(np.argmin(np.abs(network.f - FREQUENCY))), 1, 0]
        phase = nominal_phase[state] + float(wrap180(np.degrees(np.angle(s21)) - nominal_phase[state]))
        print(f"phase_s{state:02d}_deg = {phase:.4f}")
        print(f"gain_s{state:02d}_db = {20 * np.log10(abs(s21)):.4f}")


if __name__ == "__main__":
    main()
