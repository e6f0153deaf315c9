#!/usr/bin/env python3
"""Span, INL, output resistance, vref power and settling of dac5 at the corners and crossings."""

import re

import blockbench

FIGURES = ("out_code0_v", "out_code31_v", "inl_worst_lsb", "dnl_worst_lsb", "rout_worst_ohm",
           "vref_power_worst_mw", "vref_power_worst_code", "settle_quarter_lsb_ns")


def figures(log):
    """The deck's figures by name; every one must be there exactly once, as a number."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(values) != 1:
            raise SystemExit(f"dac5 check printed {len(values)} values of {name}, expected one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise SystemExit(f"dac5 check printed {name} = {values[0]!r}, not a number") from None
    return found


def main():
    arguments = blockbench.options(__doc__).parse_args()
    conditions = {name: (*corner, None) for name, corner in blockbench.CORNERS.items()} | blockbench.CROSSINGS
    folders = [blockbench.prepare("dac5_check", name, blockbench.header(*condition), arguments.netlist)
               for name, condition in conditions.items()]
    logs = blockbench.run_all(folders, arguments.jobs)

    lines = ["corner       code0_v  code31_v  inl_lsb  dnl_lsb  rout_ohm  power_mw  at_code  settle_ns"]
    for name, log in zip(conditions, logs):
        values = figures(log)
        lines.append(f"{name:<12} {values['out_code0_v']:7.4f} {values['out_code31_v']:9.4f} "
                     f"{values['inl_worst_lsb']:8.3f} {values['dnl_worst_lsb']:8.3f} {values['rout_worst_ohm']:9.0f} "
                     f"{values['vref_power_worst_mw']:9.3f} {values['vref_power_worst_code']:8.0f} "
                     f"{values['settle_quarter_lsb_ns']:10.1f}")
    lines += ["", "INL and DNL against vref (1/3 + code/64) with no endpoint fit; power from vref at the worst code;",
              "settling to 1/4 LSB of the 0 to 31 step into 2.1 pF; the crossings take MOS and passives from",
              "opposite ends.", f"cpu_seconds = {blockbench.cpu_seconds():.1f}"]
    blockbench.write_table("dac5_check", lines)


if __name__ == "__main__":
    main()
