"""Loop break, loop gain and start-up of the vrf follower, on the schematic or the extracted load pair."""

import re

import numpy as np

from .netlist import merge_copies

SINK_MODEL = "sg13_hv_nmos"
AREA_SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class BiasError(ValueError):
    """A netlist or waveform that the bias measurements cannot use."""


def joined(text):
    return re.sub(r"\n\+", " ", text)


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BiasError(f"no subcircuit {name} in the netlist")
    return match[0]


def sink_lines(lines, drain="vrf", source="vss"):
    """Indices of the thick-oxide NMOS fingers whose channel runs from drain to source, either way
    round, and their one gate net."""
    found, gates = [], set()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 6 or words[0][:1].upper() != "X" or words[5].lower() != SINK_MODEL:
            continue
        if {words[1].lower(), words[3].lower()} == {drain, source}:
            found.append(index)
            gates.add(words[2])
    if not found:
        raise BiasError(f"no {SINK_MODEL} from {drain} to {source}: the follower's sink is not in the netlist")
    if len(gates) != 1:
        raise BiasError(f"{len(found)} {SINK_MODEL} fingers from {drain} to {source} with gates on "
                        f"{', '.join(sorted(gates))}: the sink is not one device")
    gate = gates.pop()
    if gate.lower() in (drain, source):
        raise BiasError(f"the sink's gate is on {gate}, so there is no loop to break there")
    return found, gate


def drain_first(words, drain):
    """A MOS instance's words with drain as its first terminal, areas and perimeters swapped to suit."""
    if words[1].lower() == drain:
        return words
    swapped = [words[0], words[3], words[2], words[1], *words[4:]]
    for k, word in enumerate(swapped[6:], 6):
        key, equals, value = word.partition("=")
        if equals and key.lower() in AREA_SWAP:
            swapped[k] = f"{AREA_SWAP[key.lower()]}={value}"
    return swapped


def break_loop(text, block, node="x_loop"):
    """The netlist with the sink's gate in subcircuit block moved onto node, behind the injection
    sources Vloop (plus side on node) and Iloop (into node).

    The sink is the thick-oxide NMOS from vrf to vss; an extraction lists it finger by finger, and
    every finger must share one gate. Its fingers are turned drain first on vrf and merged, and the
    first instance is named Xsink for the deck's probes."""
    text = joined(text)
    original = subcircuit(text, block)
    lines = original.split("\n")
    found, gate = sink_lines(lines)
    taken = {line.split()[0].lower() for line in lines if line.split()}
    if "xsink" in taken or any(name.startswith("xsink_") for name in taken) or node.lower() in re.findall(r"\S+", original.lower()):
        raise BiasError(f"{block} already uses the name Xsink or the node {node}")

    for count, index in enumerate(found):
        words = drain_first(lines[index].split(), "vrf")
        words[0] = "Xsink" if count == 0 else f"Xsink_{count + 1}"
        words[2] = node
        lines[index] = " ".join(words)
    lines[-1:-1] = [f"Vloop {node} {gate} dc 0 ac {{loop_voltage}}", f"Iloop 0 {node} dc 0 ac {{loop_current}}"]

    # one instance per distinct finger, then the first named Xsink again
    edited = merge_copies("\n".join(lines)).rstrip("\n")
    if not re.search(r"(?im)^Xsink\s", edited):
        edited = re.sub(r"(?im)^Xsink_\d+(?=\s)", "Xsink", edited, count=1)
    return text.replace(original, edited)


def read_complex(path):
    """Frequency and one complex vector from an ngspice wrdata file of an AC run."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BiasError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise BiasError(f"{path}: expected rows of frequency, real and imaginary part, got shape {data.shape}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def loop_gain(gate_voltage, loop_current):
    """Loop gain from the voltage and current injections (Middlebrook)."""
    voltage_gain = -(gate_voltage - 1) / gate_voltage
    current_gain = loop_current / (1 - loop_current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def margin(frequency, loop):
    """DC gain in dB, unity-gain frequency and phase margin in degrees of a loop gain.

    A loop whose gain never crosses 1 in the sweep has no unity-gain frequency or margin, and
    those two come back as None."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    gain = 20 * np.log10(magnitude[0])
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or len(below) == 0:
        return gain, None, None
    k = below[0]
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    unity = np.exp(np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    phase_at_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return gain, float(unity), float(180 + phase_at_unity)


def folder_margin(folder):
    frequency, gate_voltage = read_complex(folder / "loop_voltage.txt")
    other, loop_current = read_complex(folder / "loop_current.txt")
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise BiasError(f"{folder}: the two injections were swept over different frequencies")
    return margin(frequency, loop_gain(gate_voltage, loop_current))


def startup_time(time, vrf, final, ramp_end, tolerance=1e-3, hold=1e-6):
    """Time from ramp_end until vrf stays within tolerance of final.

    vrf must have stayed inside for at least hold before the run ends, or it is not shown to
    have settled and the measurement fails."""
    time, vrf = np.asarray(time, float), np.asarray(vrf, float)
    if time.ndim != 1 or time.shape != vrf.shape or len(time) < 2 or not np.all(np.isfinite(vrf)):
        raise BiasError("start-up waveform is empty, ragged or not finite")
    if np.any(np.diff(time) <= 0):
        raise BiasError("start-up waveform's time does not rise")
    if time[0] > ramp_end or time[-1] <= ramp_end:
        raise BiasError(f"start-up waveform from {time[0]:g} s to {time[-1]:g} s does not span the ramp's end")
    outside = np.nonzero(np.abs(vrf - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise BiasError(f"vrf ends {1e3 * abs(vrf[-1] - final):.2f} mV from its final value, more than "
                        f"{1e3 * tolerance:g} mV")

    # the crossing back into the band, interpolated
    level = final + np.sign(vrf[last] - final) * tolerance
    share = (vrf[last] - level) / (vrf[last] - vrf[last + 1])
    settled = time[last] + share * (time[last + 1] - time[last])
    if time[-1] - settled < hold:
        raise BiasError(f"vrf is inside {1e3 * tolerance:g} mV for only {1e9 * (time[-1] - settled):.0f} ns "
                        f"before the run ends, less than {1e9 * hold:.0f} ns")
    return max(0.0, settled - ramp_end)


def worst(results):
    """The least phase margin, loop gain and sink margin over several loop results, each a dict
    with phase_margin_deg, loop_gain_db and sink_margin_mv. A missing margin (no unity crossing)
    or figure fails."""
    results = list(results)
    if not results:
        raise BiasError("no loop results to judge")
    keys = ("phase_margin_deg", "loop_gain_db", "sink_margin_mv")
    for result in results:
        for key in keys:
            value = result.get(key)
            if value is None or not np.isfinite(value):
                raise BiasError(f"{result.get('label', 'a loop result')} has no {key}")
    return {key: min(result[key] for result in results) for key in keys}
