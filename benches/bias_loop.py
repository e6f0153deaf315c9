#!/usr/bin/env python3
"""Loop gain, phase margin and start-up of the vrf follower in rf_bias, in the whole top."""

import sys
from pathlib import Path

import numpy as np

import blockbench

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rfmeas.bias import BiasError, break_loop, folder_margin, startup_time  # noqa: E402

CORNERS = ("typ", "ss_cold", "ff_hot")
RAMP_END = 1e-6


def open_loop(cells):
    """rf_bias with the sink's gate moved onto x_loop, behind the injection sources."""
    try:
        return break_loop(cells, "rf_bias")
    except BiasError as error:
        raise SystemExit(str(error)) from None


def operating_point(log):
    """vrf, vref and the sink's drain and saturation voltages that the deck printed, in volts."""
    vrf, vref, sink_vds, sink_vdsat = blockbench.points(log, 4)[0]
    return {"vrf": vrf, "vref": vref, "sink_vds": sink_vds, "sink_vdsat": sink_vdsat}


def startup(folder, vrf_op):
    """vrf at the end of the run and its settling time from the end of vref's ramp."""
    data = np.loadtxt(folder / "startup.txt", skiprows=1, ndmin=2)
    try:
        return data[-1, 1], startup_time(data[:, 0], data[:, 1], vrf_op, RAMP_END)
    except BiasError as error:
        raise SystemExit(f"{folder.name}: {error}") from None


def main():
    arguments = blockbench.options(__doc__).parse_args()
    folders = [blockbench.prepare("bias_loop", name, blockbench.header(*blockbench.CORNERS[name]), arguments.netlist, open_loop)
               for name in CORNERS]
    logs = blockbench.run_all(folders, arguments.jobs)

    lines = ["corner   dc_gain_db  unity_gain_mhz  phase_margin_deg  vrf_op_mv  sink_margin_mv  vrf_end_mv  "
             "settle_1mv_ns"]
    for name, folder, log in zip(CORNERS, folders, logs):
        point = operating_point(log)
        gain, unity, phase_margin = folder_margin(folder)
        if unity is None:
            raise SystemExit(f"{name}: the loop gain never crosses 1 in the sweep")
        vrf_end, settled = startup(folder, point["vrf"])
        sink_margin = point["sink_vds"] - point["sink_vdsat"]
        lines.append(f"{name:<8} {gain:11.1f} {unity / 1e6:15.1f} {phase_margin:17.1f} {1e3 * point['vrf']:10.1f} "
                     f"{1e3 * sink_margin:15.1f} {1e3 * vrf_end:11.1f} {1e9 * settled:14.0f}")
    lines += ["", "vref ramps from 0 in 1 us; settle_1mv_ns counts from the end of the ramp.",
              f"cpu_seconds = {blockbench.cpu_seconds():.1f}"]
    blockbench.write_table("bias_loop", lines)


if __name__ == "__main__":
    main()
