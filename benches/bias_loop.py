#!/usr/bin/env python3
"""Loop gain, phase margin and start-up of the vrf follower in rf_bias, in the whole top."""

import re

import numpy as np

import blockbench

CORNERS = ("typ", "ss_cold", "ff_hot")


def open_loop(cells):
    """rf_bias with the sink's gate moved onto x_loop, behind the injection sources.

    The sink is the thick-oxide NMOS from vrf to vss; its gate is the follower's high-impedance
    node. It is renamed Xsink, which the deck probes for its saturation voltage."""
    text = re.sub(r"\n\+", " ", cells)
    block = blockbench.subcircuit(text, "rf_bias")
    lines = block.split("\n")
    sinks = [k for k, line in enumerate(lines)
             if re.match(r"(?i)x\S*\s+vrf\s+\S+\s+vss\s+\S+\s+sg13_hv_nmos\b", line)]
    if len(sinks) != 1:
        raise SystemExit(f"expected one sg13_hv_nmos from vrf to vss in rf_bias, found {len(sinks)}")
    if any(re.match(r"(?i)xsink\s", line) for line in lines):
        raise SystemExit("rf_bias already has an instance named Xsink")
    words = lines[sinks[0]].split()
    gate = words[2]
    words[0] = "Xsink"
    words[2] = "x_loop"
    lines[sinks[0]] = " ".join(words)
    lines[-1:-1] = [f"Vloop x_loop {gate} dc 0 ac {{loop_voltage}}", "Iloop 0 x_loop dc 0 ac {loop_current}"]
    return text.replace(block, "\n".join(lines))


def operating_point(log):
    """vrf, vref and the sink's drain and saturation voltages that the deck printed, in volts."""
    vrf, vref, sink_vds, sink_vdsat = blockbench.points(log, 4)[0]
    return {"vrf": vrf, "vref": vref, "sink_vds": sink_vds, "sink_vdsat": sink_vdsat}


def read_complex(path):
    data = np.loadtxt(path, skiprows=1)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def margin(folder):
    """Loop gain from both injections (Middlebrook), its unity-gain frequency and phase margin.

    A loop whose gain never crosses 1 in the sweep has no unity-gain frequency or margin, and
    those two come back as None beside its DC gain."""
    frequency, gate_voltage = read_complex(folder / "loop_voltage.txt")
    _, loop_current = read_complex(folder / "loop_current.txt")
    voltage_gain = -(gate_voltage - 1) / gate_voltage
    current_gain = loop_current / (1 - loop_current)
    loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or len(below) == 0:
        return 20 * np.log10(magnitude[0]), None, None
    k = below[0]
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    unity = np.exp(np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    phase_at_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 20 * np.log10(magnitude[0]), unity, 180 + phase_at_unity


def startup(folder, vrf_op):
    data = np.loadtxt(folder / "startup.txt", skiprows=1)
    time, vrf = data[:, 0], data[:, 1]
    outside = np.nonzero(np.abs(vrf - vrf_op) > 1e-3)[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise SystemExit(f"{folder.name}: vrf ends more than 1 mV from its operating point")
    settled = time[outside[-1] + 1] if len(outside) else 0.0
    return vrf[-1], settled


def main():
    arguments = blockbench.options(__doc__).parse_args()
    folders = [blockbench.prepare("bias_loop", name, blockbench.header(*blockbench.CORNERS[name]), arguments.netlist, open_loop)
               for name in CORNERS]
    logs = blockbench.run_all(folders, arguments.jobs)

    lines = ["corner   dc_gain_db  unity_gain_mhz  phase_margin_deg  vrf_op_mv  sink_margin_mv  vrf_end_mv  "
             "settle_1mv_ns"]
    for name, folder, log in zip(CORNERS, folders, logs):
        point = operating_point(log)
        gain, unity, phase_margin = margin(folder)
        if unity is None:
            raise SystemExit(f"{name}: the loop gain never crosses 1 in the sweep")
        vrf_end, settled = startup(folder, point["vrf"])
        sink_margin = point["sink_vds"] - point["sink_vdsat"]
        lines.append(f"{name:<8} {gain:11.1f} {unity / 1e6:15.1f} {phase_margin:17.1f} {1e3 * point['vrf']:10.1f} "
                     f"{1e3 * sink_margin:15.1f} {1e3 * vrf_end:11.1f} {1e9 * settled:14.0f}")
    lines += ["", "vref ramps from 0 in 1 us; settle_1mv_ns counts from the start of the ramp.",
              f"cpu_seconds = {blockbench.cpu_seconds():.1f}"]
    blockbench.write_table("bias_loop", lines)


if __name__ == "__main__":
    main()
