#!/usr/bin/env python3
"""C-V step of one varactor bank at the five corners, and its midpoint over temperature."""

import numpy as np

import blockbench

TEMPERATURES = (-40, 27, 85)


def crossing(codes, values, level):
    """Code, interpolated, where a rising curve first reaches level."""
    above = np.nonzero(values >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise SystemExit(f"the C-V curve never crosses {level:.3e} F from below")
    k = above[0]
    return codes[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1])


def step(log):
    rows = np.array(blockbench.points(log, 6))
    codes, control, bias, capacitance = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 4]
    low, high = capacitance[0], capacitance[-1]
    code_10, code_50, code_90 = (crossing(codes, capacitance, low + share * (high - low)) for share in (0.1, 0.5, 0.9))
    midpoint = np.interp(code_50, codes, control)
    return {"code_10": code_10, "code_90": code_90, "code_50": code_50, "midpoint": midpoint,
            "foot": np.interp(code_10, codes, control), "top": np.interp(code_90, codes, control),
            "vrf": bias[len(bias) // 2], "c_low": low, "c_high": high}


def main():
    arguments = blockbench.options(__doc__).parse_args()

    # the five corners, then each process over temperature at 1.2 V
    runs = {name: (process, temp, vdd) for name, (process, temp, vdd) in blockbench.CORNERS.items()}
    for process in blockbench.PASSIVES:
        for temp in TEMPERATURES:
            runs.setdefault(f"{process}_{temp}", (process, temp, 1.2))
    runs["tt_27"] = runs.pop("typ")

    folders = [blockbench.prepare("cv_step", name, blockbench.header(*conditions), arguments.netlist)
               for name, conditions in runs.items()]
    results = dict(zip(runs, map(step, blockbench.run_all(folders, arguments.jobs))))
    results["typ"] = results["tt_27"]

    lines = ["corner     code_10  code_50  code_90  midpoint_mv  vrf_mv  c_low_ff  c_high_ff"]
    for name in blockbench.CORNERS:
        one = results[name]
        lines.append(f"{name:<9} {one['code_10']:8.2f} {one['code_50']:8.2f} {one['code_90']:8.2f} "
                     f"{1e3 * one['midpoint']:12.1f} {1e3 * one['vrf']:7.1f} {1e15 * one['c_low']:9.1f} {1e15 * one['c_high']:10.1f}")

    lines += ["", "process  midpoint_27c_mv  shift_m40c_mv  shift_85c_mv  (vdd 1.2 V)"]
    worst = 0.0
    for process in blockbench.PASSIVES:
        middle = results[f"{process}_27"]["midpoint"]
        cold, hot = (results[f"{process}_{temp}"]["midpoint"] - middle for temp in (-40, 85))
        worst = max(worst, abs(cold), abs(hot))
        lines.append(f"{process:<8} {1e3 * middle:16.1f} {1e3 * cold:14.1f} {1e3 * hot:13.1f}")
    lines += ["", f"midpoint_shift_worst_mv = {1e3 * worst:.1f}", f"cpu_seconds = {blockbench.cpu_seconds():.1f}"]
    blockbench.write_table("cv_step", lines)


if __name__ == "__main__":
    main()
