#!/usr/bin/env python3
"""Varactor step tracking over temperature, and loop gain, stability and start-up of the vrf follower
on the extracted load pair, at one corner."""

import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import blockbench  # noqa: E402
import cv_step  # noqa: E402
from rfmeas import largest_step  # noqa: E402
from rfmeas.bias import BiasError, break_loop, folder_margin, startup_time, worst  # noqa: E402
from rfmeas.channel import CODE_BITS, LOGIC_HIGH, STATES, signoff_inputs  # noqa: E402
from rfmeas.search import search_table  # noqa: E402

TEMPERATURES = (-40, 27, 85)
MIDSCALE = (16, 16)
RAMP_END = 1e-6
ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# The schematic deck probes rf_bias as its own instance; the extraction is one flat load_pair.
SCHEMATIC_PATH = "xdut.xpair.xbias."
FLAT_PATH = "xdut.xpair."


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def deck_text(name, header, cells, sources=None, flat=False):
    """A bench deck with the header and cells files in place of its own models and leaves."""
    lines = (BENCHES / f"{name}.sp").read_text().split("\n")
    deck, placed = [lines[0]], False
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        include = re.match(r"(?i)\.include\s+(\S+)", line)
        if word in (".lib", ".temp") or re.match(r"(?i)\.param\s+(vdd|vref)\s*=", line) or (
                include and "build/netlist/" in include[1]):
            if not placed:
                deck += [f".include {header}", f".include {cells}", ".option rshunt=1e12"]
                placed = True
            continue
        if include:
            line = f".include {(BENCHES / include[1]).resolve()}"
        if sources:
            source = re.match(r"(?i)(V(?:[ab]\d|band))\s", line)
            if source and source[1].lower() in sources:
                line = sources[source[1].lower()]
        if flat:
            line = line.replace(SCHEMATIC_PATH, FLAT_PATH)
        deck.append(line)
    if not placed:
        raise SystemExit(f"{name}.sp has no model or leaf lines to replace")
    return "\n".join(deck)


def code_lines(code_a, code_b, band):
    lines = {}
    for name, code in (("a", code_a), ("b", code_b)):
        for bit in range(CODE_BITS):
            lines[f"v{name}{bit}"] = f"V{name}{bit} {name}{bit} 0 {LOGIC_HIGH * ((code >> bit) & 1):g}"
    lines["vband"] = f"Vband band 0 {LOGIC_HIGH * band:g}"
    return lines


def prepare(folder, text):
    """A run folder with the deck and the kit's .spiceinit on one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    return folder


def waveform(path):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BiasError(f"{path}: {error}") from None
    if data.shape[1] != 3:
        raise BiasError(f"{path}: expected time, vrf and vref columns")
    return data


def loop_states(table):
    """Code 16 and the entries at both ends of the table's largest step, as (label, a, b, band)."""
    states = [("code 16", *MIDSCALE, 1)]
    entries = []
    for start, end in largest_step(table):
        entries += [index for index in (start, end) if index not in entries]
    for index in entries:
        band, state = divmod(index, STATES)
        code_a, code_b = table[index]
        states.append((f"entry {index} ({'n260' if band else 'n261'} state {state}, {code_a}/{code_b})",
                       code_a, code_b, band))
    return states


def loop_point(log):
    vrf, vref, sink_vds, sink_vdsat = blockbench.points(log, 4)[0]
    return {"vrf": vrf, "vref": vref, "sink_vds": sink_vds, "sink_vdsat": sink_vdsat}


def main():
    header_text, cells, folder = signoff_inputs()
    if len(re.findall(r"(?m)^\.temp\s", header_text)) != 1:
        raise SystemExit("the header must set .temp exactly once")
    header = folder / "bias_header.spice"
    header.write_text(header_text)

    # the extracted pair with its loop broken at the sink's gate
    try:
        broken_text = break_loop(cells.read_text(), "load_pair")
    except BiasError as error:
        raise SystemExit(f"bias: {error}") from None
    broken = folder / "cells_broken.spice"
    broken.write_text(broken_text)

    # table at 1.2 V and 27 C, as the sparams bench searches it
    before, start = children_cpu(), time.monotonic()
    table = search_table(header_text, cells, folder / "search")
    print(f"table search: {children_cpu() - before:.1f} s CPU, {time.monotonic() - start:.1f} s wall")
    states = loop_states(table)
    print("largest step: " + ", ".join(f"entry {a} to {b}" for a, b in largest_step(table)))

    # C-V step at three temperatures, the loop at each state, start-up at code 16
    runs = []
    for temp in TEMPERATURES:
        text = deck_text("cv_step", folder / f"header_{temp}.spice", cells)
        (folder / f"header_{temp}.spice").write_text(re.sub(r"(?m)^\.temp\s.*$", f".temp {temp}", header_text))
        runs.append(prepare(folder / "cv_step" / f"temp_{temp}", text))
    loops = []
    for number, (label, code_a, code_b, band) in enumerate(states):
        text = deck_text("bias_loop", header, broken, code_lines(code_a, code_b, band), flat=True)
        if number:
            text = re.sub(r"(?s)\* start-up with the loop closed.*?(?=\.endc)", "", text)
        loops.append(prepare(folder / "bias_loop" / f"state_{number}", text))
    before = children_cpu()
    logs = blockbench.run_all([*runs, *loops], 2)
    print(f"ngspice runs: {children_cpu() - before:.1f} s CPU")

    # tracking
    steps = {temp: cv_step.step(log) for temp, log in zip(TEMPERATURES, logs)}
    for temp, one in steps.items():
        print(f"step at {temp} C: 10% {1e3 * one['foot']:.1f} mV, midpoint {1e3 * one['midpoint']:.1f} mV, "
              f"90% {1e3 * one['top']:.1f} mV, vrf {1e3 * one['vrf']:.1f} mV")
    for key, name in (("foot", "10%"), ("top", "90%")):
        moved = [1e3 * (steps[temp][key] - steps[27][key]) for temp in (-40, 85)]
        print(f"{name} point shift at -40 C and 85 C: {moved[0]:+.1f} mV, {moved[1]:+.1f} mV")
    shift = max(abs(steps[temp]["midpoint"] - steps[27]["midpoint"]) for temp in (-40, 85))

    # loop at each state
    results = []
    for (label, *_), run, log in zip(states, loops, logs[len(runs):]):
        point = loop_point(log)
        try:
            gain, unity, phase_margin = folder_margin(run)
        except BiasError as error:
            raise SystemExit(f"bias: {label}: {error}") from None
        sink = 1e3 * (point["sink_vds"] - point["sink_vdsat"])
        crossing = "no unity crossing" if unity is None else f"unity {unity / 1e6:.1f} MHz, margin {phase_margin:.1f} deg"
        print(f"loop at {label}: gain {gain:.2f} dB, {crossing}, vrf {1e3 * point['vrf']:.1f} mV, "
              f"sink Vds {1e3 * point['sink_vds']:.1f} mV against Vdsat {1e3 * point['sink_vdsat']:.1f} mV")
        results.append({"label": label, "phase_margin_deg": phase_margin, "loop_gain_db": gain,
                        "sink_margin_mv": sink, "point": point})

    # start-up at code 16, from the end of vref's ramp
    try:
        data = waveform(loops[0] / "startup.txt")
        settled = startup_time(data[:, 0], data[:, 1], results[0]["point"]["vrf"], RAMP_END)
        figures = worst(results)
    except BiasError as error:
        raise SystemExit(f"bias: {error}") from None

    print(f"bias bench: {children_cpu():.1f} s CPU in ngspice and the search")
    print(f"midpoint_shift_mv = {1e3 * shift:.3f}")
    print(f"vref_minus_vrf_mv = {1e3 * (results[0]['point']['vref'] - results[0]['point']['vrf']):.1f}")
    print(f"startup_us = {1e6 * settled:.3f}")
    print(f"loop_gain_db = {figures['loop_gain_db']:.2f}")
    print(f"sink_margin_mv = {figures['sink_margin_mv']:.1f}")
    print(f"phase_margin_deg = {figures['phase_margin_deg']:.2f}")

if __name__ == "__main__":
    main()
