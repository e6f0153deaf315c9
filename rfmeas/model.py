"""Parameters of the real-number model from block runs, and the table search on the model."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .channel import CODE_BITS, LOAD_PAIR, ROOT, code_bit_lines
from .figures import STATE_STEP_DEG, STATES, wrap180
from .runner import run_ngspice

MODEL = ROOT / "model" / "rtps_model.sv"
SEARCH_BENCH = ROOT / "model" / "rtps_search.sv"
LOAD_SHEET = ROOT / "build" / "netlist" / "load.spice"
CODES = 2 ** CODE_BITS
FREQUENCIES = (28e9, 39e9)

# The block run appends its figures to a file of its own, because ngspice's notes (gmin stepping)
# can land in the middle of a line of the log.
RESULTS = "model_blocks.txt"

# DC power of the DAC levels and of rf_bias, beside the parameter file, for the search's power rule
POWER = "dc_power.txt"

# ngspice's ac lin 2 returns one point, so the runs step 1 GHz and keep the two ends
AC_POINTS = 12
FORMAT = "rigduo_model_parameters 1"

# control voltages of the C-V runs: 5 mV steps over the DAC's range
CV_STEP = 0.005
CV_POINTS = 241

# Devices of the sheets that the block runs measure, each by the pin that faces the RF node. The
# other pins go to ground, except the varactor channels (on vrf) and the switch gate.
LOAD_ELEMENTS = {"XCin": 0, "XCpi": 0, "XRfeed_a": 1, "XRfeed_b": 1}
COUPLER_ELEMENTS = {
    "XCdc_in": 0, "XRfeed_in": 1, "XCg_in": 0, "XCm_in": 0, "XCg_cpl": 0, "Cwire_cpl": 0,
    "XCm_out": 0, "XCg_thru": 0, "Cwire_thru": 0, "XRfeed_out": 1, "XCg_out": 0, "XCdc_out": 0,
}
BANKS = {"c1": "XMC1", "c2": "XMC2"}
SWITCH = "XMsw"

# nets of load A in the drawn load pair whose wiring the model adds at its nodes
WIRING_NETS = {"t": "ta", "n1": "n1a", "p2": "p2a", "n2": "xload_a_n2", "s": "sa"}

# wiring across a series element of the load, by the model nodes at its ends
BRIDGES = {"cin": ("n1", "t"), "cpi": ("n2", "p2"), "primary": ("n1", "p2")}

COIL_SUBCKTS = {"hybrid": ("hybrid_coils", "lw", "lw", "k"), "transformer": ("switch_transformer", "lp", "ls", "k")}


class ModelError(RuntimeError):
    """A model run or parameter file that cannot be used."""


# netlist reading

def subckt_lines(text, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    if not lines:
        raise ModelError(f"the netlist has no subcircuit {name} with devices")
    return lines


def instance(lines, name):
    """(nodes, rest) of one instance: its nets and the words after them."""
    found = [line.split() for line in lines if line.split()[0] == name]
    if len(found) != 1:
        raise ModelError(f"expected one instance {name}, found {len(found)}")
    words = found[0]
    if name[0].upper() == "C":
        return words[1:3], words[3:]
    model = max(k for k, word in enumerate(words) if "=" not in word)
    return words[1:model], words[model:]


def wiring(text):
    """Capacitance (F) of load A's drawn wiring: to ground at each model node, and across Cin,
    Cpi and the primary. Zero for a schematic."""
    zero = {node: 0.0 for node in WIRING_NETS} | {bridge: 0.0 for bridge in BRIDGES}
    try:
        lines = subckt_lines(text, "load_pair")
    except ModelError:
        return zero
    capacitors = [line.split() for line in lines if line[0].upper() == "C"]
    if not capacitors:
        return zero
    total = dict(zero)
    nodes = {net: node for node, net in WIRING_NETS.items()}
    for node, net in WIRING_NETS.items():
        if not any(net in words[1:3] for words in capacitors):
            raise ModelError(f"the drawn load pair has no wiring on net {net}")
    for words in capacitors:
        ends = tuple(sorted(nodes[net] for net in words[1:3] if net in nodes))
        value = spice_number(words[3])
        if len(ends) == 2 and ends in BRIDGES.values():
            total[next(name for name, pair in BRIDGES.items() if pair == ends)] += value
            continue
        for node in ends:
            total[node] += value
    return total


def coil_values(text):
    """(first inductance, second inductance, coupling) of each coil pair, and the loss constants
    a and b of Rs = a L and Rp = L / b, read from the coil models."""
    coils, loss = {}, set()
    for key, (subckt, first, second, coupling) in COIL_SUBCKTS.items():
        params = {}
        for line in subckt_lines(text, subckt):
            if line.lower().startswith(".param"):
                params.update(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+[a-zA-Z]*)", line))
                continue
            match = re.match(r"R\w*\s+\S+\s+\S+\s+\{([0-9.eE+-]+)\*\w+\}", line)
            if match:
                loss.add(("a", float(match.group(1))))
            match = re.match(r"R\w*\s+\S+\s+\S+\s+\{\w+/([0-9.eE+-]+)\}", line)
            if match:
                loss.add(("b", float(match.group(1))))
        try:
            coils[key] = tuple(spice_number(params[name]) for name in (first, second, coupling))
        except KeyError as missing:
            raise ModelError(f"{subckt} sets no parameter {missing}") from None
    constants = dict(loss)
    if len(loss) != 2 or set(constants) != {"a", "b"}:
        raise ModelError(f"the coil models do not share one loss law: {sorted(loss)}")
    return coils, constants


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?\d+)?)([a-zA-Z]*)", word)
    if not match:
        raise ModelError(f"not a number: {word!r}")
    suffix = match.group(2).lower()
    scale = next((SCALE[key] for key in ("meg", "f", "p", "n", "u", "m", "k", "g") if suffix.startswith(key)),
                 1.0 if not suffix else None)
    if scale is None:
        raise ModelError(f"unknown suffix in {word!r}")
    return float(match.group(1)) * scale


# block runs

def as_drawn(line):
    """A sheet's MOS line as the load pair draws it: every finger its own unit of w / ng, with the
    kit's pre-layout estimate off, since the model adds the drawn wiring itself. The RF model's
    overlap and gate terms differ for one finger and for four, so the sheet's own form would not
    match the extraction."""
    words = line.split()
    values = dict(word.split("=", 1) for word in words if "=" in word)
    fingers, copies = int(values.get("ng", "1")), int(values.get("m", "1"))
    values.update(w=f"{spice_number(values['w']) / fingers:.6g}", ng="1", m=str(copies * fingers), pre_layout="0")
    return " ".join([word for word in words if "=" not in word] + [f"{key}={value}" for key, value in values.items()])


def _one_port(name, nodes, rest, measured, node):
    """An instance line with the measured pin on node and every other pin on ground."""
    nets = ["0"] * len(nodes)
    nets[measured] = node
    return f"{name}_block {' '.join(nets)} {' '.join(rest)}"


def switch_lines(cells_text, load, drawn, nets, suffix):
    """The band switch of load A with its drain, gate and the rest on the given nets. Drawn, the
    switch is taken from the extraction, because the fingers share their drains and the drain
    junctions set Coff, which tunes the transformer in n261."""
    if not drawn:
        nodes, rest = instance(load, SWITCH)
        return [f"{SWITCH}_{suffix} {nets['s']} {nets['sw']} 0 0 {' '.join(rest)}"]
    rename = {WIRING_NETS["s"]: nets["s"], "sw": nets["sw"], "vss": "0"}
    found = []
    for number, line in enumerate(subckt_lines(cells_text, "load_pair")):
        words = line.split()
        if words[0][0].upper() == "X" and "sg13_lv_nmos" in words and WIRING_NETS["s"] in words[1:5]:
            found.append(f"Xswitch_{suffix}_{number} " + " ".join(rename.get(net, net) for net in words[1:5]) + " "
                         + " ".join(words[5:]))
    if not found or any(net not in ("0", nets["s"], nets["sw"]) for line in found for net in line.split()[1:5]):
        raise ModelError(f"the drawn load pair has no switch on net {WIRING_NETS['s']} alone")
    return found


def block_deck(header, cells_text, cells_path, drawn=False):
    """The block deck: vrf, the DAC levels, both banks' C-V, the switch and every passive. With
    drawn set, the MOS devices of the load are built as the layout draws them."""
    # a drawn load pair leaves the load's sheet out of the cells, so it comes from its own netlist
    load = subckt_lines(cells_text if re.search(r"(?im)^\.subckt\s+load\s", cells_text) else LOAD_SHEET.read_text(),
                        "load")
    if drawn:
        load = [as_drawn(line) if " sg13_lv_nmos " in f" {line} " else line for line in load]
    coupler = subckt_lines(cells_text, "coupler")
    lines = [f"* Rigduo model parameters from block runs",
             f'.include "{Path(header).resolve()}"', f'.include "{Path(cells_path).resolve()}"',
             f'.include "{LOAD_PAIR}"',
             ".option rshunt=1e12", "Vref vref 0 {vref}"]

    # vrf from the load pair's own bias, its RF pins left open
    lines += ["Xbias open_ta open_n1a open_p2a 0 open_tb open_n1b open_p2b 0 0 0 0 vrf_bias vref 0 load_pair",
              "Vvrf vrf 0 0"]
    lines += [f"Va{bit} a{bit} 0 0" for bit in range(CODE_BITS)]
    lines += ["Vref_dac vref_dac 0 {vref}", "Xdac a0 a1 a2 a3 a4 va vref_dac 0 dac5"]

    # banks: gate on a swept source, channel on vrf
    for bank, name in BANKS.items():
        nodes, rest = instance(load, name)
        if len(nodes) != 4:
            raise ModelError(f"{name} is not a four-pin MOS instance")
        lines += [f"V{bank} g_{bank} 0 dc 0 ac 1", f"{name}_block vrf g_{bank} vrf 0 {' '.join(rest)}"]

    # band switch, on and off
    for state, gate in (("on", "{vdd}"), ("off", 0)):
        lines += [f"Vsw_{state} d_{state} 0 dc 0 ac 1", f"Vgate_{state} gate_{state} 0 {gate}"]
        lines += switch_lines(cells_text, load, drawn, {"s": f"d_{state}", "sw": f"gate_{state}"}, state)

    # passives
    elements = []
    for source, table in ((load, LOAD_ELEMENTS), (coupler, COUPLER_ELEMENTS)):
        for name, measured in table.items():
            nodes, rest = instance(source, name)
            label = name.lstrip("X").lower()
            lines += [f"V_{label} m_{label} 0 dc 0 ac 1", _one_port(name, nodes, rest, measured, f"m_{label}")]
            elements.append(label)

    # runs
    measured = [f"v{bank}" for bank in BANKS] + ["vsw_on", "vsw_off"] + [f"v_{label}" for label in elements]
    admittances = "\n".join(
        f"  let y = -i({source})\n  let g_low = real(y[0])\n  let c_low = imag(y[0]) / (2 * pi * real(frequency[0]))\n"
        f"  let g_high = real(y[{AC_POINTS - 1}])\n  let c_high = imag(y[{AC_POINTS - 1}]) / (2 * pi * real(frequency[{AC_POINTS - 1}]))\n"
        f"  echo \"admittance {source} $&volts $&g_low $&c_low $&g_high $&c_high\" >> {RESULTS}" for source in measured)
    # Loop variables live in the const plot, so every analysis is destroyed before they change.
    lines += [".control", "set num_threads=1", "let code_a = 0", "let step = 0", "let volts = 0", "let rest = 0",
              "op", "let level = v(vrf_bias)", "let watts = -v(vref) * i(Vref)",
              f'echo "vrf $&level $&watts" >> {RESULTS}', "alter Vvrf dc = level", "destroy all",
              f"while code_a < {CODES}", code_bit_lines("a", "  "), "  op", "  let level = v(va)",
              "  let watts = -v(vref_dac) * i(Vref_dac)",
              f'  echo "dac $&code_a $&level $&watts" >> {RESULTS}', "  destroy all", "  let code_a = code_a + 1", "end",
              f"while step < {CV_POINTS}", f"  let volts = step * {CV_STEP}",
              *(f"  alter V{bank} dc = volts" for bank in BANKS),
              f"  ac lin {AC_POINTS} {FREQUENCIES[0]:g} {FREQUENCIES[1]:g}", admittances, "  destroy all",
              "  let step = step + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n", elements


def read_block_results(text, elements):
    """Parameters from the block results: vrf, DAC levels, and each measured one-port as
    [volts, G at 28 GHz, C at 28 GHz, G at 39 GHz, C at 39 GHz] rows; then the DC power from
    vref of rf_bias and of one DAC at each code."""
    vrf = [line.split()[1:] for line in text.splitlines() if line.startswith("vrf ")]
    dac = [line.split()[1:] for line in text.splitlines() if line.startswith("dac ")]
    if any(len(words) != 2 for words in vrf) or any(len(words) != 3 for words in dac):
        raise ModelError("block log vrf or DAC line of the wrong width")
    rows = {}
    for line in text.splitlines():
        if line.startswith("admittance "):
            words = line.split()
            if len(words) != 7:
                raise ModelError(f"block log line with {len(words)} words: {line!r}")
            rows.setdefault(words[1], []).append([float(word) for word in words[2:]])
    if len(vrf) != 1 or len(dac) != CODES:
        raise ModelError(f"block log holds {len(vrf)} vrf lines and {len(dac)} DAC lines")
    if [int(float(code)) for code, _, _ in dac] != list(range(CODES)):
        raise ModelError("block log DAC codes are out of order")
    sources = [f"v{bank}" for bank in BANKS] + ["vsw_on", "vsw_off"] + [f"v_{label}" for label in elements]
    for source in sources:
        if len(rows.get(source, [])) != CV_POINTS:
            raise ModelError(f"block log holds {len(rows.get(source, []))} points of {source}, expected {CV_POINTS}")
    table = {source: np.array(rows[source]) for source in sources}
    if not all(np.all(np.isfinite(values)) for values in table.values()):
        raise ModelError("block log holds a value that is not finite")
    power = {"bias": float(vrf[0][1]), "dac": [float(watts) for _, _, watts in dac]}
    return float(vrf[0][0]), [float(level) for _, level, _ in dac], table, power


def write_power(path, dac, power):
    """DC power from vref of rf_bias, then each DAC code's level and power, in volts and watts."""
    lines = [f"bias {power['bias']:.6e}"]
    lines += [f"dac {code} {level:.6e} {watts:.6e}" for code, (level, watts) in enumerate(zip(dac, power["dac"]))]
    Path(path).write_text("\n".join(lines) + "\n")


def read_power(params):
    """(rf_bias power, DAC levels, DAC power per code) from the file beside a parameter file."""
    path = Path(params).parent / POWER
    bias, levels, power = None, [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if words[:1] == ["bias"] and len(words) == 2:
                bias = float(words[1])
            elif words[:1] == ["dac"] and len(words) == 4 and int(words[1]) == len(levels):
                levels.append(float(words[2]))
                power.append(float(words[3]))
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable line {line!r}") from None
    if bias is None or len(levels) != CODES or not np.all(np.isfinite([bias, *levels, *power])):
        raise ModelError(f"{path} holds no bias power or not {CODES} finite DAC codes")
    return bias, np.array(levels), np.array(power)


def write_params(path, corner, vrf, dac, table, elements, coils, loss, wires):
    """The model's parameter file: keywords and numbers, in the order the model reads them."""
    omega = 2 * np.pi * np.array(FREQUENCIES)
    lines = [FORMAT, f"corner {corner}", f"frequencies {FREQUENCIES[0]:.6e} {FREQUENCIES[1]:.6e}",
             f"vrf {vrf:.6e}", f"dac {CODES}"]
    lines += [f"{level:.6e}" for level in dac]

    # banks as C and Q over the control voltage
    for bank in BANKS:
        rows = table[f"v{bank}"]
        lines.append(f"bank {bank} {CV_POINTS}")
        for volts, g28, c28, g39, c39 in rows:
            q28, q39 = omega[0] * c28 / g28, omega[1] * c39 / g39
            lines.append(f"{volts:.4f} {c28:.6e} {q28:.6e} {c39:.6e} {q39:.6e}")

    # switch Ron (with its on capacitance) and Coff (with its Q)
    on, off = table["vsw_on"][0], table["vsw_off"][0]
    lines.append(f"switch_on {1 / on[1]:.6e} {on[2]:.6e} {1 / on[3]:.6e} {on[4]:.6e}")
    lines.append(f"switch_off {off[2]:.6e} {omega[0] * off[2] / off[1]:.6e} "
                 f"{off[4]:.6e} {omega[1] * off[4] / off[3]:.6e}")

    # passives as G and C
    for label in elements:
        _, g28, c28, g39, c39 = table[f"v_{label}"][0]
        lines.append(f"element {label} {g28:.6e} {c28:.6e} {g39:.6e} {c39:.6e}")

    for key in ("hybrid", "transformer"):
        first, second, coupling = coils[key]
        lines.append(f"coil {key} {first:.6e} {second:.6e} {coupling:.6f}")
    lines.append(f"coil_loss {loss['a']:.6e} {loss['b']:.6e}")
    lines.append("wiring " + " ".join(f"{wires[node]:.6e}" for node in WIRING_NETS))
    lines.append("bridges " + " ".join(f"{wires[bridge]:.6e}" for bridge in BRIDGES))
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def make_params(header_path, cells_path, folder, corner):
    """Block runs at the header's conditions, and the parameter file they give, in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells_text = Path(cells_path).read_text()
    wires = wiring(cells_text)
    deck_text, elements = block_deck(header_path, cells_text, cells_path, drawn=any(wires.values()))
    deck = folder / "model_blocks.sp"
    deck.write_text(deck_text)
    (folder / RESULTS).unlink(missing_ok=True)
    run_ngspice(deck)
    if not (folder / RESULTS).is_file():
        raise ModelError(f"the block run wrote no {folder / RESULTS}")
    vrf, dac, table, power = read_block_results((folder / RESULTS).read_text(), elements)
    coils, loss = coil_values(cells_text + "\n" + (ROOT / "spice" / "coils.spice").read_text())
    path = folder / "params.txt"
    write_params(path, corner, vrf, dac, table, elements, coils, loss, wires)
    write_power(folder / POWER, dac, power)
    print(f"model parameters: vrf {vrf:.4f} V, DAC {dac[0]:.4f} to {dac[-1]:.4f} V, wiring "
          + ", ".join(f"{node} {value * 1e15:.2f} fF" for node, value in wires.items()))
    return path


# model runs

def run_model_grid(params, folder, band, frequencies, pairs=None):
    """S21 (complex) of the model as [pair, frequency] for one band (0 n261, 1 n260), from the
    search bench in Icarus. pairs lists (code_a, code_b), every pair when not given."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pairs = pairs if pairs is not None else [(a, b) for a in range(CODES) for b in range(CODES)]
    program = folder / "rtps_search.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "rtps_search",
                           f"-Prtps_search.PARAMS=\"{Path(params).resolve()}\"", "-o", str(program),
                           str(SEARCH_BENCH), str(MODEL)], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stderr.strip()[:2000]}")

    points = folder / "points.txt"
    points.write_text(f"{band} {len(frequencies)} {len(pairs)}\n"
                      + "".join(f"{frequency:.6e}\n" for frequency in frequencies)
                      + "".join(f"{a} {b}\n" for a, b in pairs))
    out = folder / "grid.txt"
    out.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+points={points.resolve()}", f"+out={out.resolve()}"],
                          capture_output=True, text=True, cwd=folder)
    (folder / "rtps_search.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or not out.is_file():
        raise ModelError(f"model run failed: {(done.stdout + done.stderr).strip()[-2000:]}")
    return read_grid(out, len(frequencies), pairs)


def read_grid(path, points, pairs):
    """S21 as [pair, frequency] from the search bench's output: one line per pair and frequency,
    code_a code_b frequency gain_db phase_deg."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 5:
            raise ModelError(f"{path}:{number}: expected 5 numbers, got {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if data.shape != (len(pairs) * points, 5):
        raise ModelError(f"{path} holds {len(rows)} rows, expected {len(pairs) * points}")
    data = data.reshape(len(pairs), points, 5)
    if [tuple(row) for row in data[:, 0, :2].astype(int)] != [tuple(pair) for pair in pairs]:
        raise ModelError(f"{path}: code pairs out of order")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    return 10 ** (data[..., 3] / 20) * np.exp(1j * np.radians(data[..., 4]))


# agreement with the transistors

def relative_phases(s21):
    """Phases (deg) of 16 states, each relative to state 0, unwrapped against the ideal steps."""
    phases = np.degrees(np.angle(np.asarray(s21, dtype=complex)))
    if phases.shape != (STATES,):
        raise ValueError(f"expected {STATES} states, got shape {phases.shape}")
    return wrap180(phases - phases[0])


def model_error(model_s21, transistor_s21):
    """RMS (deg) over the 16 states of the model's phase less the transistors', each relative to
    its own state 0, with the mean difference removed."""
    difference = wrap180(relative_phases(model_s21) - relative_phases(transistor_s21))
    difference = difference - difference.mean()
    return float(np.sqrt(np.mean(difference ** 2)))


# tables

def frame_words(table):
    """The register's load file: one 15-bit frame {address, code_a, code_b} a line, MSB first."""
    if len(table) != 2 * STATES:
        raise ValueError(f"a table has {2 * STATES} entries, not {len(table)}")
    lines = []
    for address, (code_a, code_b) in enumerate(table):
        if not (0 <= code_a < CODES and 0 <= code_b < CODES):
            raise ValueError(f"entry {address} holds a code out of range: {code_a}, {code_b}")
        lines.append(f"{address:05b}{code_a:05b}{code_b:05b}")
    return "\n".join(lines) + "\n"


def state_errors(phases):
    """Each state's phase relative to state 0 less k x 22.5, mean removed (deg)."""
    errors = wrap180(np.asarray(phases) - phases[0] - STATE_STEP_DEG * np.arange(STATES))
    return errors - errors.mean()
