"""beam_state through the stock OpenROAD flow: route violations, routed slack and idle leakage."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run_flow.sh"
DESIGN_FOLDER = Path("ihp-sg13g2") / "beam_state" / "base"


class ReportError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(text):
    """Violation count of the detailed router's last iteration."""
    if "DRT-0198" not in text:
        raise ReportError("the detailed router never reports that it completed")
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise ReportError("no violation count in the detailed router's log")
    return int(counts[-1])


def drc_report_violations(text):
    """Violations listed in the detailed router's final DRC report, which is empty when it is clean."""
    return len(re.findall(r"^violation type:", text, re.MULTILINE))


def section(text, name):
    match = re.search(rf"^== {name}\n(.*?)(?=^== |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError(f"no section '{name}'")
    return match.group(1)


def worst_slack(text, check):
    """Worst slack in ns from report_worst_slack, check 'setup' or 'hold'."""
    path_delay = {"setup": "max", "hold": "min"}[check]
    lines = re.findall(rf"^worst slack {path_delay} (\S+)\s*$", section(text, check), re.MULTILINE)
    if len(lines) != 1:
        raise ReportError(f"expected one worst {check} slack, found {len(lines)}")
    try:
        slack = float(lines[0])
    except ValueError:
        raise ReportError(f"worst {check} slack '{lines[0]}' is not a number") from None
    if not math.isfinite(slack):
        raise ReportError(f"worst {check} slack is {lines[0]}, so nothing was timed")
    return slack


def total_leakage(text):
    """Leakage in W from the Total row of one report_power table."""
    header = re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", text, re.MULTILINE)
    if not header:
        raise ReportError("no report_power table")
    rows = re.findall(r"^Total((?:\s+\S+){4,5})\s*$", text[header.end():], re.MULTILINE)
    if not rows:
        raise ReportError("no Total row in the report_power table")
    fields = rows[0].split()
    try:
        leakage = float(fields[2])
    except ValueError:
        raise ReportError(f"leakage '{fields[2]}' is not a number") from None
    if not math.isfinite(leakage) or leakage <= 0:
        raise ReportError(f"leakage {fields[2]} W is not a positive power")
    return leakage


def corner_leakage(text, corner):
    """Leakage in W at one corner of the power section of the flow's final report."""
    power = re.search(r"^finish report_power\n-+\n(.*?)(?=^=====|\Z)", text, re.MULTILINE | re.DOTALL)
    if not power:
        raise ReportError("no power section in the flow's final report")
    match = re.search(rf"^Corner: {corner}\s*\n(.*?)(?=^Corner: |\Z)", power.group(1), re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError(f"no power table for corner {corner}")
    return total_leakage(match.group(1))


def run_flow(out):
    start = time.monotonic()
    result = subprocess.run(["bash", str(SCRIPT), str(out)], cwd=ROOT)
    if result.returncode != 0:
        raise ReportError(f"{SCRIPT.relative_to(ROOT)} exited with {result.returncode}")
    return time.monotonic() - start


def figures(out):
    out = Path(out)
    logs = out / "orfs" / "logs" / DESIGN_FOLDER
    reports = out / "orfs" / "reports" / DESIGN_FOLDER
    violations = route_violations(read_report(logs / "5_2_route.log"))
    listed = drc_report_violations(read_report(reports / "5_route_drc.rpt"))
    if listed != violations:
        raise ReportError(f"the router's log counts {violations} violations and its DRC report lists {listed}")
    values = {"route_violations": violations}

    for corner in ("slow", "fast"):
        routed = read_report(out / f"routed_{corner}.rpt")
        values[f"setup_slack_{corner}_ns"] = worst_slack(routed, "setup")
        values[f"hold_slack_{corner}_ns"] = worst_slack(routed, "hold")

    typical = read_report(out / "routed_typ.rpt")
    values["idle_leakage_nw"] = total_leakage(section(typical, "power")) * 1e9

    final = read_report(reports / "6_finish.rpt")
    flow_leakage = {corner: corner_leakage(final, corner) * 1e9 for corner in ("slow", "fast")}
    return values, flow_leakage


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()
    if not args.out:
        parser.error("no run folder: pass --out or set SIGNOFF_DIR")

    try:
        if not args.reports_only:
            seconds = run_flow(args.out)
            print(f"flow: {seconds / 60:.1f} min wall")
        values, flow_leakage = figures(args.out)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow report leakage: slow {flow_leakage['slow']:.1f} nW, fast {flow_leakage['fast']:.1f} nW")
    print(f"route_violations = {values['route_violations']}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {values[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {values[f'hold_slack_{corner}_ns']:.4f}")
    print(f"idle_leakage_nw = {values['idle_leakage_nw']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
