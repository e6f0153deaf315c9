"""The state table searched on the model, as a readable table and as the register's load file."""

from pathlib import Path

import numpy as np

from .channel import BAND_BIT, STATES
from .figures import STATE_STEP_DEG, wrap180
from .model import frame_words, run_model_grid
from .search import CENTRES, search_table


def readable_table(table, phases, gains, title):
    """Lines of the readable table: every entry with its codes, and the model's S21 phase and gain
    at its band centre, and its phase error (relative to state 0, less k x 22.5, band mean removed)."""
    lines = [f"# {title}"] + [f"# centre_hz {band} {CENTRES[band]:g}" for band in BAND_BIT]
    lines.append("# entry band state code_a code_b phase_deg gain_db error_deg")
    for band, bit in BAND_BIT.items():
        first = bit * STATES
        band_phases = np.array(phases[first:first + STATES])
        deviations = wrap180(band_phases - band_phases[0] - STATE_STEP_DEG * np.arange(STATES))
        errors = wrap180(deviations - deviations.mean())
        for state in range(STATES):
            code_a, code_b = table[first + state]
            lines.append(f"{first + state:5d} {band} {state:2d} {code_a:2d} {code_b:2d} {phases[first + state]:9.3f} "
                         f"{gains[first + state]:8.3f} {errors[state]:+7.2f}")
    return "\n".join(lines) + "\n"


def make_lut(header_text, cells, folder, title):
    """Search the table on the model and write table.txt, load.txt and the model's params.txt in
    folder. Returns the table."""
    folder = Path(folder)
    search = folder / "search"
    table = search_table(header_text, cells, search)
    phases, gains = [0.0] * (2 * STATES), [0.0] * (2 * STATES)
    for band, bit in BAND_BIT.items():
        entries = table[bit * STATES:(bit + 1) * STATES]
        s21 = run_model_grid(search / "params.txt", search / f"centre_{band}", bit, [CENTRES[band]], entries)[:, 0]
        phases[bit * STATES:(bit + 1) * STATES] = np.degrees(np.angle(s21))
        gains[bit * STATES:(bit + 1) * STATES] = 20 * np.log10(np.abs(s21))
    (folder / "table.txt").write_text(readable_table(table, phases, gains, title))
    (folder / "load.txt").write_text(frame_words(table))
    (folder / "params.txt").write_text((search / "params.txt").read_text())
    return table
