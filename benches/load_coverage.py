#!/usr/bin/env python3
"""Reflection-phase coverage of one load over the 32 x 32 code grid in both bands, typical."""

import numpy as np

import blockbench

BANDS = {0: ("n261", 28), 1: ("n260", 39)}


def coverage(phases):
    """Covered range and largest gap, in degrees, of a set of angles on the circle."""
    ordered = np.sort(np.mod(phases, 360.0))
    gaps = np.diff(np.append(ordered, ordered[0] + 360.0))
    return 360.0 - gaps.max(), gaps.max()


def main():
    arguments = blockbench.options(__doc__).parse_args()
    process, temp, vdd = blockbench.CORNERS["typ"]
    folder = blockbench.prepare("load_coverage", "typ", blockbench.header(process, temp, vdd), arguments.netlist)
    rows = np.array(blockbench.points(blockbench.run(folder), 5))
    if len(rows) != 2 * 32 * 32:
        raise SystemExit(f"expected 2048 code points, got {len(rows)}")

    lines = ["band  ghz  covered_deg  largest_gap_deg  s11_db_min  s11_db_max"]
    for band, (name, ghz) in BANDS.items():
        chosen = rows[rows[:, 0] == band]
        reflection = chosen[:, 3] + 1j * chosen[:, 4]
        covered, gap = coverage(np.degrees(np.angle(reflection)))
        magnitude = 20 * np.log10(np.abs(reflection))
        lines.append(f"{name}  {ghz:3d} {covered:12.1f} {gap:16.1f} {magnitude.min():11.2f} {magnitude.max():11.2f}")
    lines += ["", f"cpu_seconds = {blockbench.cpu_seconds():.1f}"]
    blockbench.write_table("load_coverage", lines)


if __name__ == "__main__":
    main()
