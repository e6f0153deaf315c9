#!/usr/bin/env python3
"""Largest DAC step without carrier: settling of va, vb and the varactor gate-to-channel voltages."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from rfmeas import runner  # noqa: E402
from rfmeas.channel import corner, standalone_inputs  # noqa: E402

CELL_LIBRARY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the step of the design notes (Control settling), codes 19/31 to 30/17, and its way back
FIRST = (19, 31)
SECOND = (30, 17)
STEP_AT = 20e-9
HOLD = 400e-9
CHECK = 100e-9
EDGE = 100e-12
SLOPE_CAP = 1000.0


def code_pwl(bit, first, second, vdd):
    levels = [vdd * ((code >> bit) & 1) for code in (first, second, first)]
    times = (STEP_AT, STEP_AT + HOLD)
    points = [(0.0, levels[0])]
    for time, before, after in zip(times, levels, levels[1:]):
        points += [(time, before), (time + EDGE, after)]
    return " ".join(f"{t * 1e9:.3f}n {v:g}" for t, v in points)


def deck(header, cells, vdd, gate_a, gate_b, data_file, first, second):
    sources = []
    for name, index in (("a", 0), ("b", 1)):
        for bit in range(5):
            node = f"{name}{bit}"
            sources.append(f"V{node} {node}_q 0 PWL({code_pwl(bit, first[index], second[index], vdd)})")
            sources.append(f"Xbuffer_{node} {node} {node}_q vdd_logic 0 sg13g2_buf_1")
    stop = STEP_AT + 2 * HOLD
    probes = ["xdut.va", "xdut.vb", "xdut.vrf", "xdut.n1a", f"xdut.{gate_a}", "xdut.n1b", f"xdut.{gate_b}"]
    return f"""* Rigduo control step, codes {first[0]}/{first[1]} to {second[0]}/{second[1]} and back, no carrier
.include {header}
.include {cells}
.include {ROOT / 'spice' / 'rigduo.spice'}
.include {CELL_LIBRARY}

* Sparse 1.3 stopped on the extraction at the first time step (timestep too small), KLU runs it
.option method=gear reltol=1e-4 rshunt=1e12 klu

* supplies
Vvdd vdd 0 {{vdd}}
Vlogic vdd_logic 0 {{vdd}}
Vvref vref 0 {{vref}}

* code inputs through the logic's output buffers, n260 selected
{chr(10).join(sources)}
Vband band 0 {{vdd}}

* RF ports terminated
Rrf_in rf_in 0 50
Rrf_out rf_out 0 50
Xdut rf_in rf_out a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 band vdd vref 0 rigduo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(probes)} vvdd#branch vvref#branch
tran 1n {stop * 1e9:.1f}n 0 5n
wrdata {data_file} {' '.join(f'v({probe})' for probe in probes)} i(vvdd) i(vvref)
.endc
.end
"""


def settling(time, values, strobe):
    """Residual at CHECK after the strobe and the time constant of the tail, from 50 to 100 ns."""
    final = np.interp(strobe + HOLD - 10e-9, time, values)
    residual = np.interp(strobe + CHECK, time, values) - final
    early = abs(np.interp(strobe + CHECK / 2, time, values) - final)
    tau = (CHECK / 2) / np.log(early / abs(residual)) if abs(residual) > 1e-7 and early > abs(residual) else float("nan")
    return residual, tau


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--schematic", action="store_true", help="the load pair's schematic, not its extraction")
    parser.add_argument("--out", default="build/control_step")
    parser.add_argument("--codes", type=int, nargs=4, default=[*FIRST, *SECOND], metavar=("A1", "B1", "A2", "B2"),
                        help="code_a and code_b before and after the step")
    arguments = parser.parse_args()

    entry = corner(arguments.corner)
    view = "schematic" if arguments.schematic else "extracted"
    _, cells, folder = standalone_inputs(arguments.corner, Path(arguments.out) / arguments.corner, view)
    header = (folder / "header.spice").resolve()

    # the extraction is flat below the pair, so its gate nodes are single names
    if arguments.schematic:
        gate_a, gate_b = "xpair.xload_a.n2", "xpair.xload_b.n2"
    else:
        gate_a, gate_b = "xpair.xload_a_n2", "xpair.xload_b_n2"

    data_file = "step.txt"
    deck_file = folder / "step.sp"
    deck_file.write_text(deck(header, cells, float(entry["vdd"]), gate_a, gate_b, data_file,
                               arguments.codes[:2], arguments.codes[2:]))
    try:
        runner.run_ngspice(deck_file)
    except runner.NgspiceError as error:
        sys.exit(f"control_step: {error}")

    with (folder / data_file).open() as stream:
        names = stream.readline().split()
    values = np.loadtxt(folder / data_file, skiprows=1, ndmin=2)
    data = dict(zip(names, values.T))
    time = data["time"]
    vrf = data["v(xdut.vrf)"]
    nodes = {
        "va": data["v(xdut.va)"],
        "vb": data["v(xdut.vb)"],
        "n1a-vrf": data["v(xdut.n1a)"] - vrf,
        "n2a-vrf": data[f"v(xdut.{gate_a})"] - vrf,
        "n1b-vrf": data["v(xdut.n1b)"] - vrf,
        "n2b-vrf": data[f"v(xdut.{gate_b})"] - vrf,
        "vrf": vrf,
    }

    print(f"control_step: corner {arguments.corner}, {view} load pair, "
          f"codes {arguments.codes[0]}/{arguments.codes[1]} to {arguments.codes[2]}/{arguments.codes[3]}")
    worst = 0.0
    for label, strobe in (("up", STEP_AT), ("down", STEP_AT + HOLD)):
        results = {node: settling(time, trace, strobe) for node, trace in nodes.items()}
        for node, (residual, tau) in results.items():
            print(f"{label:4s} {node:8s} residual at 100 ns {residual * 1e3:+8.3f} mV, tail tau {tau * 1e9:6.2f} ns")
        estimate = SLOPE_CAP * max(abs(results["n1a-vrf"][0]) + abs(results["n2a-vrf"][0]),
                                   abs(results["n1b-vrf"][0]) + abs(results["n2b-vrf"][0]))
        worst = max(worst, estimate)
        print(f"{label:4s} phase error bound at {SLOPE_CAP:g} deg/V on each control: {estimate:.3f} deg")

    # supply power, codes held
    power = data["i(vvdd)"] * -entry["vdd"] + data["i(vvref)"] * -entry["params"]["vref"]
    for label, strobe in (("first", STEP_AT + 2 * HOLD), ("second", STEP_AT + HOLD)):
        print(f"power at codes {label}: {np.interp(strobe - 5e-9, time, power) * 1e3:.4f} mW")
    print(f"phase_bound_deg = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
