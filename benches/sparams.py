#!/usr/bin/env python3
"""S-parameters of the 16 states in each band, after a table search on the model at 1.2 V and 27 C,
and the model's agreement with the transistors at the corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeas import loss_figures, phase_error_at, raw_to_touchstone, search_conditions  # noqa: E402
from rfmeas.channel import (BAND_BIT, LOGIC_HIGH, PORTS, STATES, alter_codes, code_sources, includes,  # noqa: E402
                            run_ngspice, signoff_inputs, standalone_inputs)
from rfmeas.figures import BANDS, grid_index, wrap180  # noqa: E402
from rfmeas.model import make_params, model_error, relative_phases, run_model_grid  # noqa: E402
from rfmeas.search import search_table, write_table  # noqa: E402

SWEEP = "sp lin 301 26e9 41e9"
CENTRES = {"n261": 28e9, "n260": 39e9}
FIGURE_NAMES = {"n261": "28g", "n260": "39g"}


def states_deck(band, header, cells, entries):
    lines = [f"* Rigduo states, {band}", includes(header, cells), PORTS, code_sources(LOGIC_HIGH * BAND_BIT[band]),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for state, (code_a, code_b) in enumerate(entries):
        lines += [alter_codes(code_a, code_b), SWEEP, f"wrdata state_{state:02d}.txt S_1_1 S_2_1 S_1_2 S_2_2", "destroy"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_band(band, header, cells, folder, entries):
    folder = Path(folder) / band
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("state_*"):
        old.unlink()
    deck = folder / "states.sp"
    deck.write_text(states_deck(band, header, cells, entries))
    run_ngspice(deck)
    return [raw_to_touchstone(folder / f"state_{state:02d}.txt", folder / f"state_{state:02d}.s2p")
            for state in range(STATES)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside the sign-off command at this corner")
    parser.add_argument("--band", choices=("n261", "n260"), action="append")
    parser.add_argument("--out", default="build/sparams", help="folder of a stand-alone run")
    options = parser.parse_args()

    if options.corner:
        header_text, cells, folder = standalone_inputs(options.corner, Path(options.out) / options.corner)
    else:
        header_text, cells, folder = signoff_inputs()
    bands = options.band or ["n261", "n260"]

    # corner and code pairs
    conditions = search_conditions(header_text)
    print(f"corner {options.corner or 'of the sign-off header'}: process {conditions['process']}, "
          f"vdd {conditions['vdd']:g} V, {conditions['temp']:g} C")
    print("table entries are code_a/code_b: code_a drives the C1 banks and code_b the C2 banks, "
          "both 5-bit DAC codes from 0 to 31")

    # table at 1.2 V and 27 C
    table = search_table(header_text, cells, folder / "search", bands=bands)
    for band in bands:
        write_table(table, folder / f"table_{band}.txt", bands=[band])

    # the shifter and the model at the corner
    header = folder / "corner_header.spice"
    header.write_text(header_text)
    params = make_params(header, cells, folder / "model", options.corner or "sign-off")
    for band in bands:
        entries = table[BAND_BIT[band] * STATES:(BAND_BIT[band] + 1) * STATES]
        networks = run_band(band, header, cells, folder, entries)
        print(f"{band} table: " + " ".join(f"{a}/{b}" for a, b in entries))
        model_s21 = run_model_grid(params, folder / "model" / band, BAND_BIT[band], [CENTRES[band]], entries)[:, 0]
        index = grid_index(networks[0].f, CENTRES[band])
        transistor_s21 = [network.s[index, 1, 0] for network in networks]
        agreement = model_error(model_s21, transistor_s21)
        print(f"{band} model less transistors at {CENTRES[band] / 1e9:g} GHz (deg, relative to state 0): " + " ".join(
            f"{value:+.2f}" for value in wrap180(relative_phases(model_s21) - relative_phases(transistor_s21))))
        if band == "n260":
            print(f"model_error_39g_deg = {agreement:.4f}")
        else:
            print(f"n261 model error at 28 GHz: {agreement:.4f} deg RMS")
        errors, rms = phase_error_at(networks, CENTRES[band])
        print(f"{band} state errors (deg): " + " ".join(f"{error:+.1f}" for error in errors))
        figures = loss_figures(networks, band)
        print(f"rms_error_{FIGURE_NAMES[band]}_deg = {rms:.4f}")
        band_rms = [phase_error_at(networks, frequency)[1] for frequency in BANDS[band]]
        print(f"{band} RMS error at " + ", ".join(f"{frequency / 1e9:g} GHz {value:.2f}"
                                                 for frequency, value in zip(BANDS[band], band_rms)) + " deg")
        print(f"rms_error_{band}_band_deg = {max(band_rms):.4f}")
        print(f"loss_mean_{band}_db = {figures.mean_loss_db:.4f}")
        print(f"loss_spread_{band}_db = {figures.loss_deviation_db:.4f}")
        print(f"return_loss_{band}_db = {figures.return_loss_db:.4f}")


if __name__ == "__main__":
    main()
