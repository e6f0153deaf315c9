#!/usr/bin/env python3
"""Whole channel in transient, logic included: every table entry, then the largest step under a 39 GHz carrier."""

import argparse
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import beam_digital  # noqa: E402
from rfmeas import largest_step, runner, wrap180  # noqa: E402
from rfmeas.channel import corner, dac_level, dac_lsb, signoff_inputs, standalone_inputs  # noqa: E402
from rfmeas.search import search_table  # noqa: E402

VVP = ROOT / "build" / "logic" / "beam_state.vvp"
TOP = ROOT / "spice" / "rigduo.spice"
DUT_PORTS = "rf_in rf_out a0 a1 a2 a3 a4 b0 b1 b2 b3 b4 band vdd_shifter vref vss"

# state sweep
# We check 150 ns after each strobe. That is about ten control-node time constants at the slow
# corner (16 ns), so a full-scale step has come within 0.1 mV and only the DAC's own error is left.
ENTRY_SETTLE = 200e-9
CHECK_DELAY = 150e-9
POWER_WINDOW = (165e-9, 195e-9)
SWITCH_MARGIN = 0.1
MAX_STEP = 5e-9

# largest step
# A 0.2 V peak from 50 ohm is -10 dBm available. The window of 39 cycles is exactly 1 ns.
CARRIER_HZ = 39e9
SOURCE_PEAK = 0.2
FIRST_HOLD = 450e-9
WINDOW_CENTRES = (100e-9, 300e-9, 400e-9)
WINDOW_CYCLES = 39
MINIMUM_POINTS_PER_CYCLE = 40
RAMP = 0.5e-9
RAMP_SEGMENTS = 8
GUARD = 0.25e-9
HELD_LEAD = 3e-9
SETTLING_LEAD = 2e-9
SETTLING_GRID = 1e-9


@dataclass
class Setup:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float


def standalone_setup(corner_name, out):
    header_text, cells, folder = standalone_inputs(corner_name, Path(out) / corner_name)
    return Setup(header=(folder / "header.spice").resolve(), netlist=cells.resolve(), folder=folder.resolve(),
                 corner=corner_name, vdd=float(corner(corner_name)["vdd"]))


def environment_setup():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"beam: {' '.join(missing)} not set")
    for path in (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), TOP):
        if not path.is_file():
            sys.exit(f"beam: missing {path}")
    _, cells, folder = signoff_inputs()
    return Setup(
        header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        netlist=cells.resolve(),
        folder=folder.resolve(),
        corner=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
    )


def link_vvp(folder):
    if not VVP.is_file():
        sys.exit(f"beam: missing {VVP}, build it with make first")

    # ngspice lower-cases sim_args, so d_cosim gets a lower-case path relative to the run folder
    link = folder / "beam_state.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(VVP)
    return Path(link.name)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def deck(title, setup, half, stimulus, saves, columns, data_file, analysis):
    return f"""* {title}
.include {setup.header}
.include {setup.netlist}
.include {TOP}
.option method=gear reltol=1e-4 rshunt=1e12

* supplies, the logic's buffers apart from the shifter
Vvdd vdd 0 {{vdd}}
Vvdd_shifter vdd_shifter 0 {{vdd}}
Vvref vref 0 {{vref}}
Vvss vss 0 0

{half.text}
Xdut {DUT_PORTS} rigduo

{stimulus}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(saves)}
{analysis}
wrdata {data_file} {' '.join(columns)}
rusage all
.endc
.end
"""


def run_ngspice(setup, name, text, columns, stop):
    deck_file = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    data_file = setup.folder / f"{name}.txt"
    data_file.unlink(missing_ok=True)
    deck_file.write_text(text)

    before = children_cpu()
    start = time.monotonic()
    try:
        runner.run_ngspice(deck_file, log)
    except runner.NgspiceError as error:
        sys.exit(f"beam: {error}")
    wall = time.monotonic() - start
    cpu = children_cpu() - before
    if not data_file.is_file():
        sys.exit(f"beam: ngspice {name} wrote no {data_file.name}, see {log}")

    # vectors
    with data_file.open() as stream:
        header = stream.readline().split()
    values = np.loadtxt(data_file, skiprows=1, ndmin=2)
    if len(header) != len(columns) + 1 or values.shape[1] != len(header) or len(values) < 2:
        sys.exit(f"beam: {data_file} has columns {header}, expected time and {len(columns)} vectors")
    if not np.all(np.isfinite(values)) or values[-1, 0] < stop * (1 - 1e-9):
        sys.exit(f"beam: {data_file} is not finite or stops at {values[-1, 0]:g} s before {stop:g} s")

    print(f"ngspice {name}: {cpu:.1f} s CPU, {wall:.1f} s wall, {len(values)} points")
    data = {"time": values[:, 0]}
    data.update({column: values[:, k + 1] for k, column in enumerate(columns)})
    return data


def window_mean(time_points, values, start, stop):
    inside = (time_points > start) & (time_points < stop)
    grid = np.concatenate(([start], time_points[inside], [stop]))
    samples = np.interp(grid, time_points, values)
    return np.trapezoid(samples, grid) / (stop - start)


# Run 1: every entry without carrier

def sweep_states(setup, table, vvp):
    half = beam_digital.sweep_sequence(table, vvp=vvp, vdd=setup.vdd, settle=ENTRY_SETTLE)
    stimulus = "* RF ports terminated, no carrier\nRrf_in rf_in 0 50\nRrf_out rf_out 0 50\n"
    columns = ["v(xdut.va)", "v(xdut.vb)", "v(xdut.sw)", "v(vdd_shifter)", "v(vref)",
               "i(vvdd_shifter)", "i(vvref)"]
    saves = ["xdut.va", "xdut.vb", "xdut.sw", "vdd_shifter", "vref", "vvdd_shifter#branch", "vvref#branch"]
    stop = half.stop_time
    text = deck("Rigduo channel, serial load and strobe of every entry", setup, half, stimulus, saves,
                columns, "states.txt", f"tran 1n {stop * 1e9:.3f}n 0 {MAX_STEP * 1e9:g}n")
    data = run_ngspice(setup, "states", text, columns, stop)
    t = data["time"]

    # codes, band switch and power per entry
    vref = np.interp(0.0, t, data["v(vref)"])
    lsb = dac_lsb(vref)
    power = data["v(vdd_shifter)"] * -data["i(vvdd_shifter)"] + data["v(vref)"] * -data["i(vvref)"]
    applied = 0
    powers = []
    for index, (strobe, (code_a, code_b, band)) in enumerate(zip(half.strobe_times, half.expected)):
        check = strobe + CHECK_DELAY
        va, vb, sw, vdd = (np.interp(check, t, data[f"v({node})"])
                           for node in ("xdut.va", "xdut.vb", "xdut.sw", "vdd_shifter"))
        error_a = va - dac_level(code_a, vref)
        error_b = vb - dac_level(code_b, vref)
        switch_good = sw > (1 - SWITCH_MARGIN) * vdd if band else sw < SWITCH_MARGIN * vdd
        good = abs(error_a) <= lsb / 2 and abs(error_b) <= lsb / 2 and switch_good
        applied += good

        watts = window_mean(t, power, strobe + POWER_WINDOW[0], strobe + POWER_WINDOW[1])
        powers.append(watts)
        print(f"entry {index:2d} band {band} codes {code_a:2d} {code_b:2d}: va error {error_a * 1e3:+6.2f} mV, "
              f"vb error {error_b * 1e3:+6.2f} mV, sw {sw:.3f} V, power {watts * 1e3:.3f} mW, "
              f"{'ok' if good else 'WRONG'}")
    return applied, max(powers)


# Runs 2 and 3: largest step under a carrier

def envelope_pwl(bursts):
    pairs = [(0.0, 0.0)]
    ramp = 0.5 - 0.5 * np.cos(np.pi * np.arange(RAMP_SEGMENTS + 1) / RAMP_SEGMENTS)
    for start, stop in bursts:
        times = np.linspace(0, RAMP, RAMP_SEGMENTS + 1)
        pairs += list(zip(start + times, ramp))
        pairs += list(zip(stop - RAMP + times, ramp[::-1]))
    return " ".join(f"{t * 1e9:.4f}n {v:.6f}" for t, v in pairs)


def phasor(time_points, values, start, stop):
    inside = (time_points > start) & (time_points < stop)
    grid = np.concatenate(([start], time_points[inside], [stop]))
    samples = np.interp(grid, time_points, values)
    return np.trapezoid(samples * np.exp(-2j * np.pi * CARRIER_HZ * grid), grid)


def step_run(setup, table, vvp, direction, step, held=False):
    start_index, end_index = step
    first = (start_index, *table[start_index])
    second = (end_index, *table[end_index])

    # second strobe once the first entry has settled
    probe = beam_digital.step_sequence(first, second, 1e-6, vvp=vvp, vdd=setup.vdd)
    t0 = round((probe.strobe_times[0] + FIRST_HOLD) * 1e12) * 1e-12
    half = beam_digital.step_sequence(first, second, t0, vvp=vvp, vdd=setup.vdd)
    t0 = half.strobe_times[1]

    # measurement windows
    width = WINDOW_CYCLES / CARRIER_HZ
    windows = [(t0 + centre - width / 2, t0 + centre + width / 2) for centre in WINDOW_CENTRES]
    stop = windows[-1][1] + GUARD + RAMP
    record_from = t0 - SETTLING_LEAD

    # The carrier is on only around the windows, so the short steps are spent there alone. We keep
    # the sine free of PWL corners because every breakpoint cuts the next step tenfold.
    bursts = [(start - GUARD - RAMP, end + GUARD + RAMP) for start, end in windows]
    if held:
        bursts[0] = (t0 - HELD_LEAD, bursts[0][1])
    source = (f"Venvelope envelope 0 PWL({envelope_pwl(bursts)})\n"
              f"Bcarrier carrier 0 V = {SOURCE_PEAK:g} * v(envelope) * sin({2 * np.pi * CARRIER_HZ:.10e} * time)")
    analysis = f"tran 1n {stop * 1e9:.3f}n {record_from * 1e9:.3f}n {MAX_STEP * 1e9:g}n"

    stimulus = f"* 39 GHz carrier from 50 ohm, 50-ohm load\n{source}\nRrf_source carrier rf_in 50\nRrf_load rf_out 0 50\n"
    columns = ["v(carrier)", "v(rf_out)", "v(xdut.va)", "v(xdut.vb)", "v(xdut.vrf)", "v(vref)"]
    saves = ["carrier", "rf_out", "xdut.va", "xdut.vb", "xdut.vrf", "vref"]
    mode = "held" if held else "gated"
    name = f"step_{direction}_{mode}"
    title = f"Rigduo channel, entry {start_index} to {end_index} under a {mode} 39 GHz carrier"
    text = deck(title, setup, half, stimulus, saves, columns, f"{name}.txt", analysis)
    data = run_ngspice(setup, name, text, columns, stop)
    t = data["time"]

    # phase and control levels per window
    phases = []
    levels = []
    for start, end in windows:
        inside = (t >= start) & (t <= end)
        points_per_cycle = np.count_nonzero(inside) / WINDOW_CYCLES
        if points_per_cycle < MINIMUM_POINTS_PER_CYCLE:
            sys.exit(f"beam: {name} has {points_per_cycle:.1f} points per carrier cycle, fewer than "
                     f"{MINIMUM_POINTS_PER_CYCLE}")
        ratio = phasor(t, data["v(rf_out)"], start, end) / phasor(t, data["v(carrier)"], start, end)
        phases.append(np.degrees(np.angle(ratio)))
        levels.append({node: window_mean(t, data[f"v(xdut.{node})"], start, end) for node in ("va", "vb", "vrf")})

    write_settling(setup.folder / f"settling_{direction}_{mode}", t, data, t0, windows, phases, levels,
                   start_index, end_index)

    # the step must have landed on the second entry
    vref = np.interp(t[-1], t, data["v(vref)"])
    for node, code in (("va", second[1]), ("vb", second[2])):
        if abs(levels[-1][node] - dac_level(code, vref)) > dac_lsb(vref) / 2:
            sys.exit(f"beam: {name} ends with {node} at {levels[-1][node]:.4f} V, not code {code}")

    return {
        "phases": phases,
        "error_100ns": float(wrap180(phases[0] - phases[-1])),
        "error_300ns": float(wrap180(phases[1] - phases[-1])),
        "tails": {node: (levels[0][node] - levels[-1][node]) * 1e3 for node in ("va", "vb", "vrf")},
        "from": start_index,
        "to": end_index,
    }


def write_settling(stem, t, data, t0, windows, phases, levels, start_index, end_index):
    """Phase in each window and control nodes after the strobe, each less its value in the last window."""
    title = f"entry {start_index} to {end_index}, strobe at {t0 * 1e9:.4f} ns, relative to the last window"
    rows = [(((start + end) / 2 - t0) * 1e9, float(wrap180(phase - phases[-1])))
            for (start, end), phase in zip(windows, phases)]
    np.savetxt(f"{stem}_phase.txt", np.array(rows), fmt="%.6g", header=f"{title}\ntime_ns phase_error_deg")

    # Each mean spans exactly 39 carrier cycles, so the carrier's ripple on the nodes drops out.
    starts = np.arange(t0, t[-1] - SETTLING_GRID, SETTLING_GRID)
    rows = [[(start - t0 + SETTLING_GRID / 2) * 1e9]
            + [(window_mean(t, data[f"v(xdut.{node})"], start, start + SETTLING_GRID) - levels[-1][node]) * 1e3
               for node in ("va", "vb", "vrf")]
            for start in starts]
    np.savetxt(f"{stem}_controls.txt", np.array(rows), fmt="%.6g", header=f"{title}\ntime_ns va_mv vb_mv vrf_mv")


def worst(values):
    return max(values, key=abs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--held", action="store_true",
                        help="repeat both steps with the carrier held on from before the strobe through the first window")
    parser.add_argument("--corner", help="run outside the sign-off command at this corner")
    parser.add_argument("--out", default="build/beam", help="folder of a stand-alone run")
    arguments = parser.parse_args()

    setup = standalone_setup(arguments.corner, arguments.out) if arguments.corner else environment_setup()
    setup.folder.mkdir(parents=True, exist_ok=True)
    vvp = link_vvp(setup.folder)
    print(f"beam: corner {setup.corner}, vdd {setup.vdd:g} V")

    # state table at 1.2 V and 27 C
    before = children_cpu()
    start = time.monotonic()
    table = search_table(setup.header.read_text(), setup.netlist, setup.folder / "search")
    print(f"table search: {children_cpu() - before:.1f} s CPU, {time.monotonic() - start:.1f} s wall")
    beam_digital.check_table(table)
    print("table: " + " ".join(f"{a}/{b}" for a, b in table))

    applied, power = sweep_states(setup, table, vvp)

    # largest step, both directions
    steps = []
    for direction, step in enumerate(largest_step(table)):
        result = step_run(setup, table, vvp, direction, step)
        steps.append(result)
        print(f"step {result['from']} to {result['to']}: phase {result['phases'][-1]:.3f} deg, "
              f"error {result['error_100ns']:+.4f} deg at 100 ns, {result['error_300ns']:+.5f} deg at 300 ns, "
              + ", ".join(f"{node} tail {tail:+.3f} mV" for node, tail in result["tails"].items()))

        if arguments.held:
            reference = step_run(setup, table, vvp, direction, step, held=True)
            differences = [float(wrap180(a - b)) for a, b in zip(result["phases"], reference["phases"])]
            print(f"step {result['from']} to {result['to']}, gated less held: "
                  + ", ".join(f"{d:+.4f} deg" for d in differences))

    # figures
    print(f"states_applied = {applied}")
    print(f"dc_power_mw = {power * 1e3:.4f}")
    print(f"settle_error_deg = {max(abs(result['error_100ns']) for result in steps):.4f}")
    print(f"settle_error_300ns_deg = {max(abs(result['error_300ns']) for result in steps):.5f}")
    for node in ("va", "vb", "vrf"):
        print(f"{node}_tail_mv = {worst([result['tails'][node] for result in steps]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
