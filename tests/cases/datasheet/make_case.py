#!/usr/bin/env python3
"""Writes the Touchstone, mismatch and settling files of the datasheet test case."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
RUN = HERE / "run" / "spec"
NOTE = "written by tests/cases/datasheet/make_case.py"

# state k leads state 0 by k x 22.5 deg plus these errors, whose mean is 0 and RMS sqrt(90 / 16) deg
ERRORS = [0, 3, -2, 1, 0, -4, 2, 0, 5, -1, 0, 0, -3, 1, 2, -4]
LOSS_DB = [12 + 0.25 * k for k in range(16)]
GRIDS = {"n261": np.arange(27.0, 29.01, 0.25), "n260": np.arange(36.5, 40.51, 0.25)}


def touchstone(path, grid, state):
    lines = [f"! {NOTE}", "# GHz S RI R 50"]
    for frequency in grid:
        phase = np.radians(-95.0 * frequency + 22.5 * state + ERRORS[state])
        s21 = 10 ** (-LOSS_DB[state] / 20) * np.exp(1j * phase)
        s11, s22 = 0.1, 0.125j
        values = [s11, s21, s21, s22]
        lines.append(f"{frequency:.2f} " + " ".join(f"{value.real:.9f} {value.imag:.9f}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def main():
    for band, grid in GRIDS.items():
        folder = RUN / "sparams" / "typ" / band
        folder.mkdir(parents=True, exist_ok=True)
        for state in range(16):
            touchstone(folder / f"state_{state:02d}.s2p", grid, state)

    # three samples: state k moves by -d, 0, +d with d = k / 10 deg and k / 100 dB, so its sigma is d
    for sample, sign in enumerate((-1, 0, 1), start=1):
        folder = RUN / "mismatch" / f"typ_sample_{sample}"
        folder.mkdir(parents=True, exist_ok=True)
        lines = ["n260 table: written by hand"]
        for state in range(16):
            lines.append(f"phase_s{state:02d}_deg = {-100 + 22.5 * state + sign * state / 10:.4f}")
            lines.append(f"gain_s{state:02d}_db = {-12 + sign * state / 100:.4f}")
        (folder / "command.log").write_text("\n".join(lines) + "\n")

    # settling of a step from entry 16 to 31 and back, with a 20 ns time constant
    folder = RUN / "beam" / "typ"
    folder.mkdir(parents=True, exist_ok=True)
    for direction, (start, end) in enumerate(((16, 31), (31, 16))):
        title = f"entry {start} to {end}, strobe at 500.0000 ns, relative to the last window ({NOTE})"
        windows = np.array([100.0, 300.0, 400.0])
        phase = np.column_stack([windows, 30 * np.exp(-windows / 20) - 30 * np.exp(-20)])
        np.savetxt(folder / f"settling_{direction}_gated_phase.txt", phase, fmt="%.6g",
                   header=f"{title}\ntime_ns phase_error_deg")
        times = np.arange(0.5, 400.0, 1.0)
        tail = 500 * np.exp(-times / 20)
        controls = np.column_stack([times, tail, -tail, 0.1 * tail])
        np.savetxt(folder / f"settling_{direction}_gated_controls.txt", controls, fmt="%.6g",
                   header=f"{title}\ntime_ns va_mv vb_mv vrf_mv")


if __name__ == "__main__":
    main()
