#!/usr/bin/env python3
"""Varactor step tracking over temperature and stability of the vrf follower, at one corner."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import bias_loop  # noqa: E402
import blockbench  # noqa: E402
import cv_step  # noqa: E402
from rfmeas.channel import signoff_inputs  # noqa: E402

TEMPERATURES = (-40, 27, 85)


def main():
    header_text, cells, folder = signoff_inputs()
    if len(re.findall(r"(?m)^\.temp\s", header_text)) != 1:
        raise SystemExit("the header must set .temp exactly once")

    # step midpoint at both ends of the range, the corner's process, supply and passives
    steps = [blockbench.prepare("cv_step", f"temp_{temp}", re.sub(r"(?m)^\.temp\s.*$", f".temp {temp}", header_text),
                                cells, root=folder) for temp in TEMPERATURES]
    loop = blockbench.prepare("bias_loop", "corner", header_text, cells, bias_loop.open_loop, root=folder)
    logs = blockbench.run_all([*steps, loop], 1)

    steps = {temp: cv_step.step(log) for temp, log in zip(TEMPERATURES, logs)}
    point = bias_loop.operating_point(logs[-1])
    middle = {temp: one["midpoint"] for temp, one in steps.items()}
    for temp, one in steps.items():
        print(f"step at {temp} C: 10% {1e3 * one['foot']:.1f} mV, midpoint {1e3 * one['midpoint']:.1f} mV, "
              f"90% {1e3 * one['top']:.1f} mV, vrf {1e3 * one['vrf']:.1f} mV")
    for key, name in (("foot", "10%"), ("top", "90%")):
        moved = [1e3 * (steps[temp][key] - steps[27][key]) for temp in (-40, 85)]
        print(f"{name} point shift at -40 C and 85 C: {moved[0]:+.1f} mV, {moved[1]:+.1f} mV")
    shift = max(abs(middle[temp] - middle[27]) for temp in (-40, 85))
    gain, unity, phase_margin = bias_loop.margin(loop)
    print(f"vrf {1e3 * point['vrf']:.1f} mV, sink Vds {1e3 * point['sink_vds']:.1f} mV against Vdsat "
          f"{1e3 * point['sink_vdsat']:.1f} mV")
    print(f"midpoint_shift_mv = {1e3 * shift:.3f}")
    if unity is None:
        print("the loop gain never crosses 1 in the sweep, so it has no phase margin")
    else:
        print(f"unity gain at {unity / 1e6:.1f} MHz")
        print(f"phase_margin_deg = {phase_margin:.2f}")
    print(f"loop_gain_db = {gain:.2f}")
    print(f"sink_margin_mv = {1e3 * (point['sink_vds'] - point['sink_vdsat']):.1f}")
    print(f"vref_minus_vrf_mv = {1e3 * (point['vref'] - point['vrf']):.1f}")


if __name__ == "__main__":
    main()
