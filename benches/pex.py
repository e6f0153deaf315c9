#!/usr/bin/env python3
"""The n260 states at 39 GHz on the extracted load pair against its schematic, typical corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import sparams  # noqa: E402
from rfmeas import phase_error_at, transmission_phase  # noqa: E402
from rfmeas.channel import BAND_BIT, ROOT, STATES, extracted_cells, standalone_inputs  # noqa: E402
from rfmeas.figures import grid_index, insertion_loss  # noqa: E402
from rfmeas.search import search_table  # noqa: E402

CARRIER = 39e9


def main():
    header_text, cells, folder = standalone_inputs("typ", ROOT / "build" / "pex", "schematic")
    table = search_table(header_text, cells, folder / "search", bands=["n260"])
    entries = table[BAND_BIT["n260"] * STATES:(BAND_BIT["n260"] + 1) * STATES]
    header = folder / "corner_header.spice"
    header.write_text(header_text)

    drawn = extracted_cells(folder)

    results = {}
    for view, netlist in (("schematic", cells), ("extracted", drawn)):
        networks = sparams.run_band("n260", header, netlist, folder / view, entries)
        index = grid_index(networks[0].f, CARRIER)
        results[view] = ([transmission_phase(network)[index] for network in networks],
                         [insertion_loss(network)[index] for network in networks],
                         phase_error_at(networks, CARRIER)[1])

    print("state  code_a/code_b  phase_change_deg  loss_change_db")
    for state, (code_a, code_b) in enumerate(entries):
        change = results["extracted"][0][state] - results["schematic"][0][state]
        loss = results["extracted"][1][state] - results["schematic"][1][state]
        print(f"{state:5d}  {code_a:6d}/{code_b:<6d} {change:16.2f} {loss:15.2f}")
    for view, (_, _, rms) in results.items():
        print(f"rms_error_39g_deg ({view}) = {rms:.3f}")


if __name__ == "__main__":
    main()
