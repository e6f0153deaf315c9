#!/usr/bin/env python3
"""Capacitance and Q of one varactor cell at 28 and 39 GHz over the control voltage, typical."""

import math

import numpy as np

import blockbench

CELLS = 20
LENGTHS = (0.13, 0.15, 0.2, 0.3, 0.45)
MODES = (0, 1)
CARRIERS = (28e9, 39e9)
CONTROL_HZ = 1e8
CONTROL = np.linspace(0.0, 1.2, 49)
SHARES = (0.1, 0.5, 0.9)

# arrangement 5 is arrangement 2 with its channel on an ideal control source
ARRANGEMENTS = {
    1: "channel on the RF node at 0.3 V, gate on the control node behind 20 pF cap_cmim",
    2: "gate on the RF node at 1.0 V, channel on the control node behind 1.2 pF cap_cmim",
    3: "anti-series pair, gates at 1.0 V (return behind 20 pF), channels on the control node fed through 5 kOhm",
    4: "gate on the RF node fed the control voltage through 2 kOhm rppd, channel on vrf = 0.2 V behind 20 pF",
}
IDEAL = 5
BYPASS_PF = {1: 20.0, 2: 1.2, 3: 0.0, 4: 0.0}


def capacitance_and_q(frequency, admittance, cells=1):
    """Capacitance per cell, Im(Y)/w/cells, and Q, Im(Y)/Re(Y), of an admittance."""
    admittance = np.atleast_1d(np.asarray(admittance, dtype=complex))
    if admittance.size == 0 or not np.all(np.isfinite(admittance)):
        raise ValueError("the admittance is empty or not finite")
    if not frequency > 0 or not cells > 0:
        raise ValueError("the frequency and the cell count must be positive")
    with np.errstate(divide="ignore"):
        quality = admittance.imag / admittance.real
    return admittance.imag / (2 * np.pi * frequency * cells), quality


def crossing(control, capacitance, start, stop, level):
    """Control voltage, interpolated, where C first reaches level going from index start to stop."""
    direction = 1 if stop > start else -1
    for k in range(start + direction, stop + direction, direction):
        if capacitance[k] >= level:
            previous = k - direction
            fraction = (level - capacitance[previous]) / (capacitance[k] - capacitance[previous])
            return control[previous] + fraction * (control[k] - control[previous])
    raise ValueError(f"the C-V curve never reaches {level:.4g}")


def step(control, capacitance, quality):
    """Extremes and ratio of a C-V curve, its 10, 50 and 90 % points and Q at both ends and mid-step.

    The points are taken on the way from the lowest C to the highest, so a falling curve has its
    10 % point above its 90 % point. The ends are the sweep points of lowest and highest C.
    """
    control, capacitance, quality = (np.asarray(values, dtype=float) for values in (control, capacitance, quality))
    if control.ndim != 1 or len(control) < 3 or capacitance.shape != control.shape or quality.shape != control.shape:
        raise ValueError("a C-V curve needs at least three points of control, C and Q")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(capacitance)) and not np.any(np.isnan(quality))):
        raise ValueError("the C-V curve holds a value that is not a number")
    if np.any(np.diff(control) <= 0):
        raise ValueError("the control voltages do not rise")
    low, high = int(np.argmin(capacitance)), int(np.argmax(capacitance))
    c_min, c_max = capacitance[low], capacitance[high]
    if not c_min > 0 or c_max == c_min:
        raise ValueError("the C-V curve is flat or not positive")

    points = [crossing(control, capacitance, low, high, c_min + share * (c_max - c_min)) for share in SHARES]
    return {"c_min": c_min, "c_max": c_max, "ratio": c_max / c_min,
            "v10": points[0], "v50": points[1], "v90": points[2],
            "q_low": quality[low], "q_mid": float(np.interp(points[1], control, quality)), "q_high": quality[high]}


def expected_keys():
    keys = [(arrangement, length, mode, frequency) for arrangement in (*ARRANGEMENTS, IDEAL)
            for length in LENGTHS for mode in MODES for frequency in CARRIERS]
    keys += [(arrangement, length, mode, CONTROL_HZ) for arrangement in ARRANGEMENTS
             for length in LENGTHS for mode in MODES]
    return keys


def sweeps(rows):
    """Admittance over the control sweep for every arrangement, length, rfmode and frequency.

    The rows are the deck's points: arrangement, L in um, rfmode, frequency, control voltage, G and B.
    Any row that fits no expected sweep, and any sweep that is short or off the control grid, raises.
    """
    grouped = {key: [] for key in expected_keys()}
    nearest = {(key[0], round(1e3 * key[1]), key[2], round(key[3] / 1e6)): key for key in grouped}
    for row in rows:
        if len(row) != 7 or not np.all(np.isfinite(row)):
            raise ValueError(f"garbled point row {row}")
        arrangement, length, mode, frequency, control, conductance, susceptance = row
        key = nearest.get((arrangement, round(1e3 * length), mode, round(frequency / 1e6)))
        if key is None or not (math.isclose(key[1], length, rel_tol=1e-4) and math.isclose(key[3], frequency, rel_tol=1e-6)):
            raise ValueError(f"point row {row} fits no sweep")
        grouped[key].append((control, complex(conductance, susceptance)))

    curves = {}
    for key, points in grouped.items():
        points.sort(key=lambda point: point[0])
        control = np.array([point[0] for point in points])
        if len(control) != len(CONTROL) or not np.allclose(control, CONTROL, atol=1e-6):
            raise ValueError(f"sweep {key} has {len(control)} of {len(CONTROL)} control points")
        curves[key] = (control, np.array([point[1] for point in points]))
    return curves


def figures(curves, key):
    control, admittance = curves[key]
    capacitance, quality = capacitance_and_q(key[3], admittance, CELLS)
    return step(control, capacitance, quality)


def main():
    arguments = blockbench.options(__doc__).parse_args()
    folder = blockbench.prepare("unit_cell", "typ", blockbench.header("tt", 27, 1.2), arguments.netlist)
    log = blockbench.run_all([folder], arguments.jobs)[0]
    try:
        curves = sweeps(blockbench.points(log, 7))
        results = {key: figures(curves, key) for key in curves if key[3] in CARRIERS}
    except ValueError as error:
        raise SystemExit(f"unit_cell: {error}") from None

    lines = [f"arrangement {number}: {text}" for number, text in ARRANGEMENTS.items()]
    lines += [f"C is given per cell of one finger, w = 1 um (per pair in arrangement 3), from {CELLS} cells in parallel.",
              "The bypasses of arrangements 1 and 2 are in series with the cells, the feed of arrangement 4 is not counted.",
              "The control voltage runs from 0 to 1.2 V in 25 mV steps, typical corner, 27 C.", ""]

    lines.append("arr  l_um  rfmode  ghz  c_min_ff  c_max_ff  ratio  v10_mv  v50_mv  v90_mv  q_low_c  q_mid  q_high_c")
    for arrangement in ARRANGEMENTS:
        for length in LENGTHS:
            for mode in MODES:
                for frequency in CARRIERS:
                    one = results[(arrangement, length, mode, frequency)]
                    lines.append(
                        f"{arrangement:3d} {length:5.2f} {mode:7d} {frequency / 1e9:4.0f} "
                        f"{1e15 * one['c_min']:9.3f} {1e15 * one['c_max']:9.3f} {one['ratio']:6.2f} "
                        f"{1e3 * one['v10']:7.0f} {1e3 * one['v50']:7.0f} {1e3 * one['v90']:7.0f} "
                        f"{one['q_low']:8.1f} {one['q_mid']:6.1f} {one['q_high']:9.1f}")

    lines += ["", "arrangement 2, its 1.2 pF bypass against an ideal one",
              "l_um  rfmode  ghz  c_max_ff  c_max_ideal_ff  ratio  ratio_ideal"]
    for length in LENGTHS:
        for mode in MODES:
            for frequency in CARRIERS:
                real, ideal = results[(2, length, mode, frequency)], results[(IDEAL, length, mode, frequency)]
                lines.append(f"{length:4.2f} {mode:7d} {frequency / 1e9:4.0f} {1e15 * real['c_max']:9.3f} "
                             f"{1e15 * ideal['c_max']:15.3f} {real['ratio']:6.2f} {ideal['ratio']:12.2f}")

    lines += ["", f"control node per cell at {CONTROL_HZ / 1e6:.0f} MHz with the RF drive off, bypass included",
              "arr  l_um  rfmode  bypass_ff  c_control_min_ff  c_control_max_ff"]
    for arrangement in ARRANGEMENTS:
        for length in LENGTHS:
            for mode in MODES:
                control, admittance = curves[(arrangement, length, mode, CONTROL_HZ)]
                capacitance, _ = capacitance_and_q(CONTROL_HZ, admittance, CELLS)
                lines.append(f"{arrangement:3d} {length:5.2f} {mode:7d} {1e3 * BYPASS_PF[arrangement] / CELLS:10.0f} "
                             f"{1e15 * capacitance.min():17.2f} {1e15 * capacitance.max():17.2f}")

    lines += ["", f"cpu_seconds = {blockbench.cpu_seconds():.1f}"]
    blockbench.write_table("unit_cell", lines)


if __name__ == "__main__":
    main()
