#!/usr/bin/env python3
"""Writes doc/datasheet.rst and its plots from a sign-off run of signoff/rigduo.toml."""

import argparse
import datetime
import fnmatch
import hashlib
import inspect
import io
import json
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))

import beam_digital  # noqa: E402
import results  # noqa: E402
from rfmeas import (BANDS, insertion_loss, phase_error, read_touchstone, return_loss,  # noqa: E402
                    transmission_phase)
from rfmeas.figures import STATE_STEP_DEG, STATES  # noqa: E402

GENERATOR = "doc/datasheet.py"
CONFIG = "signoff/rigduo.toml"
TOP = "spice/rigduo.spice"
REGISTER = "rtl/beam_state.sv"
LAYOUT_PICTURE = "doc/load_pair_layout.png"
LAYOUT_SCRIPT = "mag/plot_layout.py"
PENDING = "signoff/pending"

TYPICAL = "typ"
BAND_ORDER = ("n261", "n260")
BAND_MARGIN_HZ = 0.5e9
MISMATCH_HZ = 39e9
PHASE_FLOOR_DEG = 1e-4

# plots
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
PNG_LIMIT_BYTES = 100_000

# what verification needs of each port of the top level
PORTS = {
    "rf_in": ("RF", "50-ohm input, DC-blocked inside the coupler"),
    "rf_out": ("RF", "50-ohm output, DC-blocked inside the coupler"),
    "a0": ("input", "DAC code of the C1 banks (code_a), a4 is the MSB"),
    "b0": ("input", "DAC code of the C2 banks (code_b), b4 is the MSB"),
    "band": ("input", "0 selects n261, 1 selects n260"),
    "vdd": ("supply", "1.08 to 1.32 V, band driver"),
    "vref": ("supply", "1.2 V reference rail of the DAC drivers and the varactor bias. The phase figures "
                       "hold with vref at 1.2 V, and the state table does not correct an error in vref"),
    "vss": ("ground", "common ground and substrate"),
}
BUSES = {"a0": [f"a{bit}" for bit in range(5)], "b0": [f"b{bit}" for bit in range(5)]}


class InputError(Exception):
    pass


@dataclass
class Run:
    report: dict
    command: str
    commit: str
    clean: bool
    date: str
    words: str

    def caption(self, quote="``"):
        tree = "" if self.clean else " with uncommitted changes"
        return (f"{self.words}, " if self.words else "") + (f"{quote}{self.command}{quote} on commit {self.commit}"
                                                             f"{tree}, report.json of {self.date}")


# reading

def read_json(path):
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if not isinstance(report, dict):
        raise InputError(f"{path} holds no report")
    missing = [key for key in ("name", "verdict", "release", "not_run", "checks", "inputs") if key not in report]
    if missing:
        raise InputError(f"{path} has no {', '.join(missing)}")
    spec = report["checks"].get("spec") if isinstance(report["checks"], dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise InputError(f"{path} has no spec check with items")
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or item.get("status") not in (
                "pass", "fail", "error"):
            raise InputError(f"{path} holds a spec item without a name or a status: {item}")
    return report


def git(*words):
    done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise InputError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
    return done.stdout


def generated(path):
    return path == "doc/datasheet.rst" or path.startswith("doc/datasheet/")


def identify(folder, report, words):
    """The command, commit and date of the run, after checking that this tree is the one that ran."""
    if report["not_run"]:
        raise InputError(f"the run left out {', '.join(report['not_run'])}, so it is not a whole sign-off run")
    if report["verdict"] not in ("PASS", "OPEN", "FAIL"):
        raise InputError(f"the run's verdict is {report['verdict']!r}")
    if report["name"] != Path(CONFIG).stem:
        raise InputError(f"the run is of {report['name']!r}, not of {CONFIG}")

    # The report keeps a hash of every file that the configuration named, so a run of another tree is refused.
    changed = []
    for name, digest in report["inputs"].items():
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if not report["inputs"]:
        raise InputError("the report lists no inputs, so the tree that ran cannot be named")
    if changed:
        raise InputError(f"{', '.join(changed[:5])} differ from the files that the run read; "
                         "run the sign-off again on this tree")

    # The report names no commit, so HEAD stands for the tree that ran only if it is older than the report.
    written = (folder / "report.json").stat().st_mtime
    commit, committed = git("log", "-1", "--format=%h %ct").split()
    if int(committed) > written:
        raise InputError(f"commit {commit} was made after the run's report.json, so the commit that ran is not "
                         "known; run the sign-off again on this tree")
    status = [line[3:] for line in git("status", "--porcelain").splitlines()]
    clean = not [path for path in status if not generated(path)]
    command = f"signoff run {CONFIG}" + " --release" * bool(report["release"])
    date = datetime.datetime.fromtimestamp(written, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return Run(report, command, commit, clean, date, words)


def read_values(path):
    try:
        return results.read_values(path)
    except (OSError, UnicodeDecodeError, ValueError, KeyError) as error:
        raise InputError(f"cannot read {path}: {error}") from None


def read_band(folder, band):
    networks = []
    for state in range(STATES):
        path = folder / band / f"state_{state:02d}.s2p"
        try:
            networks.append(read_touchstone(path))
        except (OSError, ValueError) as error:
            raise InputError(f"cannot read {path}: {error}") from None
    grid = networks[0].f
    for state, network in enumerate(networks):
        if network.f.shape != grid.shape or not np.allclose(network.f, grid):
            raise InputError(f"{folder / band} state {state} is on another frequency grid than state 0")
    if grid[0] > min(BANDS[band]) - BAND_MARGIN_HZ or grid[-1] < max(BANDS[band]) + BAND_MARGIN_HZ:
        raise InputError(f"{folder / band} does not cover {band} with {BAND_MARGIN_HZ / 1e9:g} GHz to spare")
    return networks


FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed_figures(path, names):
    """The figures that a bench printed as "name = number", each of the names exactly once."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise InputError(f"{path} prints {match[1]} twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise InputError(f"{path}: {line.strip()!r} is no figure") from None
            if not np.isfinite(found[match[1]]):
                raise InputError(f"{path}: {line.strip()!r} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{path} prints no {missing[0]}")
    return found


def read_samples(folder):
    """Phase (deg) and gain (dB) of every n260 state at 39 GHz in each mismatch sample, as [sample, state]."""
    samples = sorted(folder.glob(f"{TYPICAL}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) < 2:
        raise InputError(f"{folder} holds {len(samples)} mismatch samples at {TYPICAL}, and the spread needs two or more")
    phase_names = [f"phase_s{state:02d}_deg" for state in range(STATES)]
    gain_names = [f"gain_s{state:02d}_db" for state in range(STATES)]
    phases, gains = [], []
    for sample in samples:
        found = printed_figures(sample / "command.log", phase_names + gain_names)
        phases.append([found[name] for name in phase_names])
        gains.append([found[name] for name in gain_names])
    return np.array(phases), np.array(gains)


def read_columns(path, names):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if len(lines) < 3 or lines[1].lstrip("# ").split() != names:
        raise InputError(f"{path} does not start with a title and the columns {' '.join(names)}")
    try:
        values = np.loadtxt(lines[2:], ndmin=2)
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None
    if values.shape[1] != len(names) or len(values) < 2 or not np.all(np.isfinite(values)):
        raise InputError(f"{path} holds no finite table of {len(names)} columns")
    return lines[0].lstrip("# "), values


def read_settling(folder):
    steps = []
    for direction in (0, 1):
        stem = folder / f"settling_{direction}_gated"
        title, phase = read_columns(f"{stem}_phase.txt", ["time_ns", "phase_error_deg"])
        _, controls = read_columns(f"{stem}_controls.txt", ["time_ns", "va_mv", "vb_mv", "vrf_mv"])
        match = re.match(r"entry (\d+) to (\d+)", title)
        if not match:
            raise InputError(f"{stem}_phase.txt does not name its step")
        steps.append({"from": int(match[1]), "to": int(match[2]), "phase": phase, "controls": controls})
    return steps


def read_leakage(folder):
    """The register's idle leakage (nW) that the flow bench prints beside its slack."""
    return printed_figures(folder / "command.log", ["idle_leakage_nw"])["idle_leakage_nw"]


def read_pending(path):
    reasons = {}
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read {path}: {error}") from None
    for line in lines:
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            reasons[key] = reason.strip()
    return reasons


def top_ports(path):
    text = (ROOT / path).read_text()
    match = re.search(r"^\.subckt\s+rigduo\s+(.+)$", text, re.M | re.I)
    if not match:
        raise InputError(f"{path} has no .subckt rigduo line")
    ports = match[1].split()
    described = {port for group in (BUSES.get(name, [name]) for name in PORTS) for port in group}
    if set(ports) != described:
        raise InputError(f"the ports of {path} ({' '.join(ports)}) are not the ones described here "
                         f"({' '.join(sorted(described))})")
    return ports


def frame_bits(path):
    match = re.search(r"localparam\s+int\s+FrameBits\s*=\s*(\d+)", (ROOT / path).read_text())
    if not match:
        raise InputError(f"{path} has no FrameBits")
    return int(match[1])


# rows of the specification

def corner_names():
    limits = tomllib.loads((ROOT / "signoff" / "rigduo.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


def item_status(report, name):
    items = [item for item in report["checks"]["spec"]["items"]
             if results.folded_name(item["name"].split("/")[0]) == name]
    if not items:
        return "", []
    missed = [item for item in items if item["status"] != "pass"]
    if not missed:
        return "pass", items
    if all(item["status"] == "fail" and item.get("pending") for item in missed):
        return "open", items
    return ("error" if any(item["status"] == "error" for item in missed) else "fail"), items


def spec_rows(values, report, pending, corners):
    specs = results.folded_limits()
    benches = results.sources()
    rows = []
    for name in dict.fromkeys(results.folded_name(name) for name in specs):
        spec = specs[name]
        by_corner = values.get(name, {})
        if set(by_corner) - set(corners):
            raise InputError(f"values.csv gives {name} at {', '.join(sorted(set(by_corner) - set(corners)))}, "
                             f"which is no corner of the configuration")
        figures = {corner: results.worst(spec, by_corner[corner]) for corner in corners if by_corner.get(corner)}
        status, items = item_status(report, name)
        keys = [f"{report['name']}:spec:{item['name']}" for item in items] or [f"{report['name']}:spec:{name}"]
        reasons = [words for key, words in pending.items()
                   if key.count(":") == 2 and any(fnmatch.fnmatch(one, key) for one in keys)]
        reason = "; ".join(dict.fromkeys(reasons))
        if not reason and status not in ("pass", ""):
            reason = "; ".join(item["text"] for item in items if item["status"] != "pass")
        worst = None
        if figures:
            corner = (max if "max" in spec else min)(figures, key=figures.get)
            worst = (figures[corner], corner)
        rows.append({"name": name, "limit": results.limit_text(spec), "source": results.source_of(spec, benches),
                     "max": spec.get("max"), "min": spec.get("min"),
                     "figures": figures, "status": status, "reason": reason, "worst": worst,
                     "stretch": bool(spec.get("stretch"))})
    unknown = set(values) - {row["name"] for row in rows}
    if unknown:
        raise InputError(f"values.csv holds rows that the configuration lacks: {', '.join(sorted(unknown))}")
    return rows


def number(value):
    return f"{value:.3g}"


# plots

class Plot:
    def __init__(self, name, title, caption):
        self.name = name
        self.title = title
        self.caption = caption
        self.png = b""

    def render(self, figure, run):
        figure.tight_layout()
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=DPI)
        plt.close(figure)

        # A palette of 256 colours keeps sixteen antialiased curves well under the size limit.
        image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE)
        text = PngImagePlugin.PngInfo()
        for key, value in (("Software", GENERATOR), ("Title", self.title), ("Source", run.caption(quote=""))):
            text.add_text(key, value)
        buffer = io.BytesIO()
        image.save(buffer, format="png", pnginfo=text, optimize=True)
        self.png = buffer.getvalue()
        if len(self.png) > PNG_LIMIT_BYTES:
            raise InputError(f"{self.name}.png would take {len(self.png)} bytes, over {PNG_LIMIT_BYTES}")
        return self


def bounds(rows, prefix, side):
    """The binding limits of the rows whose names begin with prefix."""
    return sorted({row[side] for row in rows if row["name"].startswith(prefix) and not row["stretch"]
                   and row[side] is not None})


def band_axes(title):
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    figure.suptitle(title, fontsize=10)
    return figure, dict(zip(BAND_ORDER, axes))


def in_band(networks, band, margin=BAND_MARGIN_HZ):
    grid = networks[0].f
    return (grid >= min(BANDS[band]) - margin) & (grid <= max(BANDS[band]) + margin)


def mark_band(axis, band):
    axis.axvspan(min(BANDS[band]) / 1e9, max(BANDS[band]) / 1e9, color="0.92", zorder=0)
    axis.set_xlabel(f"{band}, frequency (GHz)")
    axis.grid(True, linewidth=0.3)


def state_colours():
    return plt.cm.viridis(np.linspace(0, 0.95, STATES))


def relative_phases(networks, band):
    """Phase of each state less state 0, moved by whole turns to lie nearest k x 22.5 deg at the band centre."""
    phases = np.array([transmission_phase(network) for network in networks])
    relative = phases - phases[0]
    grid = networks[0].f
    centre = int(np.argmin(np.abs(grid - np.mean(BANDS[band]))))
    targets = STATE_STEP_DEG * np.arange(STATES)
    turns = np.round((relative[:, centre] - targets) / 360.0)
    return relative - 360.0 * turns[:, None]


def phase_plot(bands, run):
    figure, axes = band_axes("S21 phase relative to state 0")
    for band, networks in bands.items():
        keep = in_band(networks, band)
        frequency = networks[0].f[keep] / 1e9
        for state, (colour, curve) in enumerate(zip(state_colours(), relative_phases(networks, band))):
            axes[band].plot(frequency, curve[keep], color=colour, linewidth=0.9, label=f"{state}")
        mark_band(axes[band], band)
        axes[band].set_yticks(np.arange(0, 361, 45))
    axes[BAND_ORDER[0]].set_ylabel("phase (deg)")
    return Plot("phase", "S21 phase of the 16 states",
                "S21 phase of the 16 states of each band at typ, unwrapped over frequency and relative to "
                "state 0 (state 0 at the bottom, state 15 at the top). The band is shaded.").render(figure, run)


def rms_error_curve(networks, band):
    keep = np.flatnonzero(in_band(networks, band, margin=0))
    phases = np.array([transmission_phase(network) for network in networks])
    rms = [phase_error(phases[:, index])[1] for index in keep]
    return networks[0].f[keep], np.array(rms)


def rms_plot(bands, rows, run):
    figure, axes = band_axes("RMS phase error over the band")
    limits = bounds(rows, "phase_error", "max")
    for band, networks in bands.items():
        frequency, rms = rms_error_curve(networks, band)
        axes[band].plot(frequency / 1e9, rms, color="C0")
        judged = [int(np.argmin(np.abs(frequency - point))) for point in BANDS[band]]
        axes[band].plot(frequency[judged] / 1e9, rms[judged], "o", color="C0", markersize=4)
        for limit in limits:
            axes[band].axhline(limit, color="C3", linestyle="--", linewidth=0.8)
        axes[band].set_xlim(min(BANDS[band]) / 1e9 - 0.1, max(BANDS[band]) / 1e9 + 0.1)
        axes[band].set_ylim(0, max(limits + [float(rms.max())]) * 1.15)
        mark_band(axes[band], band)
    axes[BAND_ORDER[0]].set_ylabel("RMS phase error (deg)")
    limit_words = " and ".join(f"{limit:g}" for limit in limits)
    return Plot("rms_error", "RMS phase error over frequency",
                "RMS phase error of the 16 states at typ over each band, with the table held. Each state's "
                "phase is taken relative to state 0, less k x 22.5 deg, with the mean error removed. The dots "
                f"are the judged frequencies, and the dashed lines are the limits of {limit_words} deg."
                ).render(figure, run)


def loss_plot(bands, run):
    figure, axes = band_axes("Insertion loss of every state")
    for band, networks in bands.items():
        keep = in_band(networks, band)
        frequency = networks[0].f[keep] / 1e9
        losses = np.array([insertion_loss(network)[keep] for network in networks])
        for colour, loss in zip(state_colours(), losses):
            axes[band].plot(frequency, loss, color=colour, linewidth=0.9)
        axes[band].plot(frequency, losses.mean(axis=0), color="k", linestyle="--", linewidth=1.2)
        axes[band].invert_yaxis()
        mark_band(axes[band], band)
    axes[BAND_ORDER[0]].set_ylabel("insertion loss (dB)")
    return Plot("loss", "Insertion loss of every state",
                "Insertion loss of the 16 states of each band at typ (state 0 dark, state 15 light). "
                "The dashed line is the mean over the states.").render(figure, run)


def return_loss_plot(bands, rows, run):
    figure, axes = band_axes("Return loss of every state")
    limits = bounds(rows, "return_loss", "min")
    for band, networks in bands.items():
        keep = in_band(networks, band)
        frequency = networks[0].f[keep] / 1e9
        for state, network in enumerate(networks):
            input_match, output_match = return_loss(network)
            axes[band].plot(frequency, input_match[keep], color="C0", linewidth=0.7,
                            label="S11" if state == 0 else None)
            axes[band].plot(frequency, output_match[keep], color="C1", linewidth=0.7, linestyle="--",
                            label="S22" if state == 0 else None)
        for limit in limits:
            axes[band].axhline(limit, color="C3", linestyle="--", linewidth=0.8)
        axes[band].set_ylim(bottom=0)
        mark_band(axes[band], band)
    axes[BAND_ORDER[0]].set_ylabel("return loss (dB)")
    axes[BAND_ORDER[0]].legend(fontsize=8)
    limit_words = " and ".join(f"{limit:g}" for limit in limits)
    return Plot("return_loss", "Return loss at both ports",
                "Return loss at the input (S11, solid) and the output (S22, dashed) for every state of each band "
                "at typ. "
                f"The dashed line is the limit of {limit_words} dB.").render(figure, run)


def mismatch_plot(phases, gains, rows, run):
    figure, axes = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    figure.suptitle(f"Mismatch spread at {MISMATCH_HZ / 1e9:g} GHz, {len(phases)} samples", fontsize=10)
    states = np.arange(STATES)
    for axis, values, unit in ((axes[0], phases, "deg"), (axes[1], gains, "dB")):
        spread = values - values.mean(axis=0)
        for sample in spread:
            axis.plot(states, sample, "o", color="C0", markersize=2.5, alpha=0.6)
        sigma = values.std(axis=0, ddof=1)
        axis.plot(states, sigma, "_", color="k", markersize=10, markeredgewidth=1.5)
        axis.plot(states, -sigma, "_", color="k", markersize=10, markeredgewidth=1.5)
        axis.axhline(0, color="0.5", linewidth=0.5)
        axis.grid(True, linewidth=0.3)
        axis.set_ylabel(f"{'phase' if unit == 'deg' else 'gain'} ({unit})")
    axes[1].set_xticks(states)
    axes[1].set_xlabel("n260 state")
    figures = {row["name"]: row for row in rows}
    words = ", ".join(f"{name} {number(figures[name]['worst'][0])}" for name in figures
                      if name.startswith("mismatch_") and figures[name]["worst"])
    return Plot("mismatch", "Mismatch spread per state",
                f"Phase and gain of each n260 state at {MISMATCH_HZ / 1e9:g} GHz in each of the {len(phases)} "
                "mismatch samples at typ, less the state's mean over the samples. The bars mark one sample "
                f"sigma either side. The sign-off's figures are {words}.").render(figure, run)


def settling_plot(steps, rows, run):
    figure, axes = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    figure.suptitle("Largest step at 39 GHz", fontsize=10)
    limits = bounds(rows, "settling", "max")
    for colour, marker, step in zip(("C0", "C1"), ("o", "s"), steps):
        label = f"entry {step['from']} to {step['to']}"

        # the last window is the reference, so its error is zero
        phase = step["phase"][:-1]
        axes[0].plot(phase[:, 0], np.maximum(np.abs(phase[:, 1]), PHASE_FLOOR_DEG), marker, color=colour,
                     markersize=5, label=label)
        controls = step["controls"]
        for column, (node, style) in enumerate(zip(("va", "vb", "vrf"), ("-", "--", ":")), start=1):
            axes[1].plot(controls[:, 0], controls[:, column], style, color=colour, linewidth=0.9,
                         label=f"{node}, {label}")
    for limit in limits:
        axes[0].axhline(limit, color="C3", linestyle="--", linewidth=0.8)
    axes[0].set_yscale("log")
    axes[0].set_ylim(PHASE_FLOOR_DEG / 2, max(limits + [1.0]) * 5)
    axes[0].set_ylabel("|phase error| (deg)")
    axes[0].legend(fontsize=7)
    axes[1].set_yscale("symlog", linthresh=1)
    axes[1].set_ylabel("less final (mV)")
    axes[1].set_xlabel("time after the strobe (ns)")
    axes[1].legend(fontsize=6, ncol=2)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    limit_words = " and ".join(f"{limit:g}" for limit in limits)
    windows = " and ".join(f"{time:g}" for time in steps[0]["phase"][:-1, 0])
    return Plot("settling", "Settling of the largest step",
                "The largest control step at typ in both directions under a 39 GHz carrier. The top panel "
                f"gives the phase at {windows} ns after the strobe less the phase at "
                f"{steps[0]['phase'][-1, 0]:g} ns, each measured over a window of 1 ns (shown from "
                f"{PHASE_FLOOR_DEG:g} deg), and the dashed line is the limit of {limit_words} deg. The carrier "
                "is on only around the windows. The bottom panel gives va, vb and vrf averaged over each "
                "nanosecond, less their level in the last window.").render(figure, run)


# the sheet

def table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" if cell != "" else "     -" for cell in line[1:]]
    return out + [""]


def port_lines():
    lines = []
    for name, (direction, function) in PORTS.items():
        group = BUSES.get(name, [name])
        label = f"{group[0]} to {group[-1]}" if len(group) > 1 else name
        lines.append([label, direction, function])
    return lines


def register_lines(bits, period):
    return [
        ["Frame", f"Exactly {bits} bits {{addr[4:0], code_a[4:0], code_b[4:0]}}, MSB first, where addr = "
                  "{band, state[3:0]}. A frame of any other length is dropped."],
        ["sclk, sdi", f"sdi is sampled on the rising edge of sclk while load is high. sclk runs only while "
                      f"frames are sent. The channel testbench uses a {period * 1e9:g} ns period."],
        ["load", "High for the whole frame. Its falling edge writes the frame to table[addr]."],
        ["strobe", "Its rising edge applies table[{sel_band, sel_state}] to code_a, code_b and band. A strobe "
                   "must follow the last falling edge of load by at least one sclk period, because the table "
                   "is read without synchronisation."],
        ["rst_n", "Asynchronous and active low. It clears the table and the outputs (state 0 of n261)."],
    ]


def spec_lines(rows, corners):
    lines = []
    for row in rows:
        cells = [number(row["figures"][corner]) if corner in row["figures"] else "" for corner in corners]
        status = row["status"] or "not judged"
        lines.append([row["name"], row["limit"], row["source"], *cells, status])
    return lines


def compression_words(rows):
    """What the compression row's figure means, where the sheet gives it."""
    if not any(row["name"] == "p1db_39g" for row in rows):
        return []
    return ["The compression deck takes its reference gain from a drive of -10 dBm, which already compresses "
            "the worst state, so p1db_39g overstates the 1 dB compression point and the stretch row is missed "
            "by more than the figure shows.", ""]


def open_lines(rows):
    lines = []
    for row in rows:
        if row["status"] in ("pass", ""):
            continue
        figure = f"{number(row['worst'][0])} at {row['worst'][1]}" if row["worst"] else "none"
        lines.append([row["name"], row["limit"], figure, row["reason"]])
    return lines


def write_sheet(run, rows, corners, bits, period, plots, layout, leakage):
    caption = f"Run: {run.caption()}."
    lines = [
        f".. Generated by {GENERATOR} from {run.caption()}. Edit the generator, not this file.",
        "",
        "Rigduo datasheet",
        "================",
        "",
        f"This sheet was generated by {GENERATOR} from {run.caption()}. The run's verdict is "
        f"{run.report['verdict']}.",
        "",
        "Rigduo is a dual-band reflection-type phase shifter on IHP SG13G2 for one beamforming channel of a "
        "5G NR FR2 array. It gives 16 phase states over 360 degrees in n261 (27.5 to 28.35 GHz) and in n260 "
        "(37 to 40 GHz). A lumped quadrature coupler splits the input into two identical reflective loads, "
        "whose MOS varactor banks are set by two 5-bit DACs, and a band bit switches the loads' inductance "
        "between the bands. A beam-state register holds 32 entries (16 states in each band), which are "
        "loaded serially and applied on a strobe.",
        "",
        "Every figure of the circuit comes from ngspice at transistor level, and the logic rows come from "
        "the register's RTL in Icarus and in the stock OpenROAD flow. The benches of the RF path simulate "
        "the load pair as extracted from its layout, and the Source column of the specification says which "
        "netlist each row comes from. The state table of each process corner is searched on the "
        "real-number model at 1.2 V and 27 C, with the model's parameters from block runs at that corner, "
        "and then held over supply and temperature on the transistors. Phase error is each state's "
        "transmission phase relative to state 0, less k x 22.5 degrees, with the mean error removed.",
        "",
        "Ports",
        "-----",
        "",
        f"The ports of the top level (rigduo) are listed below. {caption}",
        "",
        *table(["Port", "Direction", "Function"], port_lines(), widths=[20, 15, 65]),
        "Beam-state register",
        "-------------------",
        "",
        "The register (beam_state) drives a0 to a4, b0 to b4 and band through standard-cell buffers on vdd. "
        f"Its frame and timing are given below. {caption}",
        "",
        *table(["Signal", "Rule"], register_lines(bits, period), widths=[20, 80]),
        "Specification",
        "-------------",
        "",
        f"Every row of the specification is listed with its worst figure at each corner. {caption} Source "
        "says which netlist the row's bench simulated, from the bench's cells in the sign-off configuration. "
        "The blocks it does not name are schematics, and a figure of the model is compared with the "
        "transistors. The mismatch rows give the worst of the 16 n260 states.",
        "",
        *table(["Row", "Limit", "Source", *corners, "Status"], spec_lines(rows, corners)),
        f"The register draws {leakage:.0f} nW of leakage while idle, beside dc_power, from the flow bench's "
        "power report on the routed register with the typical Liberty.",
        "",
        *compression_words(rows),
        "Rows not met",
        "------------",
        "",
        f"These rows are not met in this run. The figure is the worst over the corners. {caption}",
        "",
        *table(["Row", "Limit", "Figure", "Reason"], open_lines(rows), widths=[20, 12, 13, 55]),
        "Plots",
        "-----",
        "",
        f"Every plot except the layout was drawn by {GENERATOR} from the run named in its caption. The "
        "S-parameter plots read the Touchstone files of the sign-off's own sparams bench at typ.",
        "",
    ]
    for plot in plots:
        lines += [f".. figure:: datasheet/{plot.name}.png", f"   :alt: {plot.title}", "",
                  f"   {plot.caption} {caption}", ""]
    lines += [f".. figure:: {layout[0]}", "   :alt: load_pair layout", "", f"   {layout[1]}", ""]
    return "\n".join(lines)


def layout_picture(out):
    """The picture's path from the sheet's folder, and its caption."""
    if not (ROOT / LAYOUT_PICTURE).is_file():
        raise InputError(f"{LAYOUT_PICTURE} is missing")
    picture = git("log", "-1", "--format=%h", "--", LAYOUT_PICTURE).strip()
    if not picture:
        raise InputError(f"{LAYOUT_PICTURE} is not committed, so its commit cannot be named")
    words = (f"The drawn load pair, rendered by {LAYOUT_SCRIPT} from build/mag/load_pair.gds and committed "
             f"in {picture}. This sheet does not draw it again.")
    later = git("log", "--format=%h", f"{picture}..HEAD", "--", "mag/load_pair.tcl").split()
    if later:
        words += f" The layout script has changed since (commit {later[0]}), so the picture may show an older layout."
    return os.path.relpath(ROOT / LAYOUT_PICTURE, Path(out).resolve()), words


def build(folder, words, pending=ROOT / PENDING, out=ROOT / "doc"):
    folder = Path(folder)
    run = identify(folder, read_json(folder / "report.json"), words)
    values = read_values(folder / "spec" / "values.csv")
    corners = corner_names()
    rows = spec_rows(values, run.report, read_pending(pending), corners)

    runs = folder / "spec"
    bands = {band: read_band(runs / "sparams" / TYPICAL, band) for band in BAND_ORDER}
    phases, gains = read_samples(runs / "mismatch")
    steps = read_settling(runs / "beam" / TYPICAL)
    leakage = read_leakage(runs / "flow" / TYPICAL)

    top_ports(TOP)
    bits = frame_bits(REGISTER)
    period = inspect.signature(beam_digital.sweep_sequence).parameters["sclk_period"].default
    plots = [phase_plot(bands, run), rms_plot(bands, rows, run), loss_plot(bands, run),
             return_loss_plot(bands, rows, run), mismatch_plot(phases, gains, rows, run),
             settling_plot(steps, rows, run)]
    text = write_sheet(run, rows, corners, bits, period, plots, layout_picture(out), leakage)
    return text, plots


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/rigduo", help="folder of the sign-off run")
    parser.add_argument("--run", default="", help="words that name the run, for the sheet and every caption")
    parser.add_argument("--out", default="doc", help="folder of datasheet.rst; the plots go in its datasheet/")
    options = parser.parse_args()

    # Everything is read and drawn before the first file is written, so a bad input leaves the old sheet.
    try:
        text, plots = build(options.signoff, options.run, out=options.out)
    except InputError as error:
        sys.exit(f"datasheet: {error}; nothing was written")

    out = Path(options.out)
    (out / "datasheet").mkdir(parents=True, exist_ok=True)
    for old in (out / "datasheet").glob("*.png"):
        old.unlink()
    for plot in plots:
        (out / "datasheet" / f"{plot.name}.png").write_bytes(plot.png)
    (out / "datasheet.rst").write_text(text)
    print(f"wrote {out / 'datasheet.rst'} and {len(plots)} plots in {out / 'datasheet'}")


if __name__ == "__main__":
    main()
