#!/usr/bin/env python3
"""Imbalance, quadrature error, match and isolation of the coupler alone, typical."""

import numpy as np

import blockbench

FREQUENCIES_GHZ = (27.5, 28.0, 28.35, 37.0, 38.0, 39.0, 40.0)


def main():
    arguments = blockbench.options(__doc__).parse_args()
    process, temp, vdd = blockbench.CORNERS["typ"]
    folder = blockbench.prepare("coupler_check", "typ", blockbench.header(process, temp, vdd), arguments.netlist)
    blockbench.run(folder)

    # columns: frequency, then real and imaginary parts of S11, S21, S31, S41
    data = np.loadtxt(folder / "coupler_s.txt", skiprows=1)
    frequency = data[:, 0]
    s11, s21, thru, coupled = (data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(4))

    lines = ["ghz     imbalance_db  quadrature_error_deg  return_loss_db  isolation_db"]
    for ghz in FREQUENCIES_GHZ:
        k = int(np.argmin(np.abs(frequency - ghz * 1e9)))
        if abs(frequency[k] - ghz * 1e9) > 1e6:
            raise SystemExit(f"{ghz} GHz is not on the sweep's grid")
        imbalance = 20 * np.log10(abs(thru[k]) / abs(coupled[k]))
        difference = np.degrees(np.angle(thru[k] / coupled[k]))
        quadrature = abs(difference) - 90.0
        return_loss = -20 * np.log10(abs(s11[k]))
        isolation = -20 * np.log10(abs(s21[k]))
        lines.append(f"{ghz:6.2f} {imbalance:13.2f} {quadrature:21.2f} {return_loss:15.2f} {isolation:13.2f}")
    lines += ["", f"cpu_seconds = {blockbench.cpu_seconds():.1f}"]
    blockbench.write_table("coupler_check", lines)


if __name__ == "__main__":
    main()
