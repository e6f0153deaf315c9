#!/usr/bin/env python3
"""Writes the results table of README.md from a sign-off run's spec/values.csv."""

import argparse
import csv
import math
import re
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BEGIN, END = "<!-- results begin -->", "<!-- results end -->"


# benches that simulate logic rather than the circuit's netlists
LOGIC_SOURCES = {"logic": "RTL and model", "reset": "RTL", "flow": "routed RTL"}


def sources():
    """Which netlist each bench simulates: the drawn cells of the configuration are extracted."""
    configuration = tomllib.loads((ROOT / "signoff" / "rigduo.toml").read_text())
    drawn = {cell["name"] for cell in configuration.get("cell", []) if cell.get("layout")}
    found = dict(LOGIC_SOURCES)
    for bench in configuration.get("bench", []):
        if bench["name"] in LOGIC_SOURCES:
            continue
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        extracted = sorted(drawn.intersection(cells))
        found[bench["name"]] = f"extracted {', '.join(extracted)}" if extracted else "schematic"
    return found


def source_of(spec, benches):
    """The source of a row: its bench's netlist, and the model for the model's own figures."""
    bench, figure = spec["figure"].split(".", 1)
    source = benches.get(bench, "no bench yet")
    return f"model and {source}" if figure.startswith("model_") else source


def limits():
    rows = []
    for name in ("rigduo.limits.toml", "rigduo.toml"):
        rows += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    return {row["name"]: row for row in rows}


def folded_name(name):
    """The mismatch rows of single states fold into one row of the worst state."""
    match = re.fullmatch(r"mismatch_(phase|gain)_s\d\d", name)
    return f"mismatch_{match[1]}_worst_state" if match else name


def folded_limits():
    specs = limits()
    for name, spec in list(specs.items()):
        specs.setdefault(folded_name(name), spec | {"name": folded_name(name)})
    return specs


def read_values(values_csv):
    """Values of each row by corner, mismatch rows folded, from a sign-off run's values.csv."""
    found = defaultdict(dict)
    with open(values_csv, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{values_csv}: no column {', '.join(sorted(missing))}")
        for entry in reader:
            value = float(entry["value"])
            if not math.isfinite(value) or not entry["row"] or not entry["where"]:
                raise ValueError(f"{values_csv}:{reader.line_num}: garbled entry {entry}")
            corner = entry["where"].split(",")[0].split()[0]
            found[entry["row"]].setdefault(corner, []).append(value)
    if not found:
        raise ValueError(f"{values_csv}: no values")

    folded = {}
    for name, by_corner in found.items():
        for corner, numbers in by_corner.items():
            folded.setdefault(folded_name(name), {}).setdefault(corner, []).extend(numbers)
    return folded


def limit_text(spec):
    limit = " ".join(part for part in (f"<= {spec['max']:g}" if "max" in spec else "",
                                       f">= {spec['min']:g}" if "min" in spec else "") if part)
    return limit + f" {spec.get('unit', '')}".rstrip() + (" (stretch)" if spec.get("stretch") else "")


def worst(spec, numbers):
    return max(numbers) if "max" in spec else min(numbers)


def table(values_csv, run_name):
    folded = read_values(values_csv)
    specs = folded_limits()
    benches = sources()

    lines = [f"Figures of {run_name}. Source says which netlist each row's bench simulated, from the "
             "bench's cells in the sign-off configuration; the blocks it does not name are schematics. The "
             "logic rows name the RTL, and the model's agreement row the model beside the transistors' netlist.", "",
             "| Row | Limit | Source | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
    for name, by_corner in folded.items():
        spec = specs[name]
        cells = [f"{worst(spec, by_corner[corner]):.3g}" if by_corner.get(corner) else "" for corner in CORNERS]
        source = source_of(spec, benches)
        lines.append(f"| {name} | {limit_text(spec)} | {source} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--run", required=True, help="words that name the run, for the table's caption")
    options = parser.parse_args()
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    generated = "<!-- generated by doc/results.py from the sign-off run's spec/values.csv -->"
    readme.write_text(f"{head}{BEGIN}\n{generated}\n{table(options.values, options.run)}\n{END}{tail}")


if __name__ == "__main__":
    main()
