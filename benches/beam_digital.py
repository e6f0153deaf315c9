"""Digital half of the channel bench: beam_state in d_cosim, buffered onto a0..a4 b0..b4 band."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

INPUTS = (
    "rst_n", "sclk", "sdi", "load", "strobe",
    "sel_state3", "sel_state2", "sel_state1", "sel_state0", "sel_band",
)
OUTPUTS = ("a4", "a3", "a2", "a1", "a0", "b4", "b3", "b2", "b1", "b0", "band")
ENTRIES = 32
FRAME_BITS = 15
CODE_LIMIT = 32

EDGE_PS = 100
SOURCE_OHMS = 50
CELL_LIBRARY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DEFAULT_VVP = Path(__file__).resolve().parents[1] / "build" / "logic" / "beam_state.vvp"


@dataclass
class DigitalHalf:
    text: str
    strobe_times: list
    expected: list
    stop_time: float


def output_bits(code_a, code_b, band):
    """Logic level of every buffered output node for one applied entry."""
    word = (code_a << 6) | (code_b << 1) | band
    return {node: (word >> (len(OUTPUTS) - 1 - i)) & 1 for i, node in enumerate(OUTPUTS)}


def picoseconds(seconds):
    return int(round(seconds * 1e12))


class Sequence:
    """Logic levels of the register inputs, as changes on a picosecond grid."""

    def __init__(self, sclk_period):
        self.period = picoseconds(sclk_period)
        if self.period < 8 * EDGE_PS or self.period % 2:
            raise ValueError(f"sclk period {sclk_period} s is too short or off the 1 ps grid")
        self.changes = {name: [(0, 0)] for name in INPUTS}
        self.changes["rst_n"] = [(0, 1)]
        self.now = 0
        self.last_write = None
        self.last_strobe = None

    def drive(self, name, time, level):
        history = self.changes[name]
        if history[-1][1] == level:
            return
        if time < history[-1][0] + 2 * EDGE_PS:
            raise ValueError(f"{name} changes again before its edge at {history[-1][0]} ps is over")
        history.append((time, level))

    def reset(self):
        self.drive("rst_n", self.now + self.period, 0)
        self.drive("rst_n", self.now + 2 * self.period, 1)
        self.now += 3 * self.period

    def frame(self, address, code_a, code_b):
        word = (address << 10) | (code_a << 5) | code_b
        start = self.now
        half = self.period // 2

        self.drive("load", start, 1)
        for k in range(FRAME_BITS):
            self.drive("sdi", start + k * self.period, (word >> (FRAME_BITS - 1 - k)) & 1)
            self.drive("sclk", start + k * self.period + half, 1)
            self.drive("sclk", start + (k + 1) * self.period, 0)

        # load falls one full period after the last rising sclk edge
        self.last_write = start + FRAME_BITS * self.period + half
        self.drive("load", self.last_write, 0)
        self.drive("sdi", self.last_write, 0)
        self.now = self.last_write + self.period + half

    def strobe(self, address, time):
        if self.last_write is not None and time < self.last_write + self.period:
            raise ValueError(f"strobe at {time} ps is within one sclk period of the write at {self.last_write} ps")
        half = self.period // 2
        select = time - half
        if self.last_strobe is not None and select < self.last_strobe + half:
            raise ValueError(f"strobe at {time} ps comes too soon after the one at {self.last_strobe} ps")

        self.drive("sel_band", select, (address >> 4) & 1)
        for bit in range(4):
            self.drive(f"sel_state{bit}", select, (address >> bit) & 1)
        self.drive("strobe", time, 1)
        self.drive("strobe", time + half, 0)
        self.last_strobe = time
        self.now = max(self.now, time + half)

    def pwl(self, name, vdd):
        points = []
        previous = self.changes[name][0][1]
        points.append((0, previous))
        for time, level in self.changes[name][1:]:
            points.append((time, previous))
            points.append((time + EDGE_PS, level))
            previous = level
        times = np.array([t for t, _ in points], dtype=np.int64)
        volts = np.array([v for _, v in points], dtype=float) * vdd
        if np.any(np.diff(times) <= 0):
            raise ValueError(f"{name} has overlapping edges")
        pairs = [f"{t / 1000:.3f}n {v:g}" for t, v in zip(times, volts)]
        return "\n+ ".join(" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8))


def check_table(table):
    codes = np.asarray(table, dtype=int)
    if codes.shape != (ENTRIES, 2):
        raise ValueError(f"the table must hold {ENTRIES} (code_a, code_b) pairs, not shape {codes.shape}")
    if codes.min() < 0 or codes.max() >= CODE_LIMIT:
        raise ValueError("every code must lie in 0..31")
    return codes


def check_entry(entry):
    address, code_a, code_b = (int(value) for value in entry)
    if not 0 <= address < ENTRIES or not 0 <= code_a < CODE_LIMIT or not 0 <= code_b < CODE_LIMIT:
        raise ValueError(f"entry {entry} is out of range")
    return address, code_a, code_b


def netlist(sequence, vvp, vdd, include_cells):
    """Sources, bridges, register and buffers. The caller supplies vdd, vss at ground and the MOS models."""
    vvp = str(vvp)

    # ngspice lower-cases sim_args, so a mixed-case path would never load
    if vvp != vvp.lower():
        raise ValueError(f"the .vvp path must be lower case: {vvp}")

    lines = ["* Beam-state register"]
    if include_cells:
        lines.append(f".include {CELL_LIBRARY}")

    lines.append("")
    lines.append("* Register inputs, each from a 50-ohm source")
    for name in INPUTS:
        lines.append(f"V{name} {name}_source 0 PWL(\n+ {sequence.pwl(name, vdd)})")
        lines.append(f"R{name} {name}_source {name} {SOURCE_OHMS}")

    digital_in = " ".join(f"{name}_d" for name in INPUTS)
    digital_out = " ".join(f"{node}_d" for node in OUTPUTS)
    register_out = " ".join(f"{node}_q" for node in OUTPUTS)

    # d_cosim delay stands in for the flops' clock-to-output time
    lines += [
        "",
        "* Register through d_cosim",
        f"abeam_inputs [{' '.join(INPUTS)}] [{digital_in}] beam_adc",
        f".model beam_adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=50p fall_delay=50p)",
        f"abeam_state [{digital_in}] [{digital_out}] beam_cosim",
        f'.model beam_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=200p',
        f"abeam_outputs [{digital_out}] [{register_out}] beam_dac",
        f".model beam_dac dac_bridge(out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p)",
        "",
        "* Output buffers, the smallest cell since each drives one DAC input",
    ]
    lines += [f"Xbuffer_{node} {node} {node}_q vdd vss sg13g2_buf_1" for node in OUTPUTS]
    return "\n".join(lines) + "\n"


def sweep_sequence(table, vvp=DEFAULT_VVP, vdd=1.2, sclk_period=20e-9, settle=150e-9, include_cells=True):
    """Load all 32 entries, then strobe each in turn, settle apart."""
    codes = check_table(table)
    sequence = Sequence(sclk_period)
    sequence.reset()
    for address, (code_a, code_b) in enumerate(codes):
        sequence.frame(address, int(code_a), int(code_b))

    spacing = picoseconds(settle) + sequence.period
    first = sequence.last_write + sequence.period
    strobes = []
    expected = []
    for address, (code_a, code_b) in enumerate(codes):
        time = first + address * spacing
        sequence.strobe(address, time)
        strobes.append(time * 1e-12)
        expected.append((int(code_a), int(code_b), address >> 4))

    text = netlist(sequence, vvp, vdd, include_cells)
    return DigitalHalf(text, strobes, expected, strobes[-1] + settle)


def step_sequence(first, second, second_strobe, vvp=DEFAULT_VVP, vdd=1.2, sclk_period=20e-9, settle=150e-9,
                  include_cells=True):
    """Load two entries (address, code_a, code_b), strobe the first, then the second at second_strobe."""
    first = check_entry(first)
    second = check_entry(second)
    if first[0] == second[0]:
        raise ValueError("the two entries of a step need different addresses")

    sequence = Sequence(sclk_period)
    sequence.reset()
    sequence.frame(*first)
    sequence.frame(*second)

    first_strobe = sequence.last_write + sequence.period
    second_time = picoseconds(second_strobe)
    if second_time < first_strobe + sequence.period:
        raise ValueError(f"the second strobe must come at {(first_strobe + sequence.period) * 1e-12:g} s or later")
    sequence.strobe(first[0], first_strobe)
    sequence.strobe(second[0], second_time)

    strobes = [first_strobe * 1e-12, second_time * 1e-12]
    expected = [(entry[1], entry[2], entry[0] >> 4) for entry in (first, second)]
    text = netlist(sequence, vvp, vdd, include_cells)
    return DigitalHalf(text, strobes, expected, strobes[-1] + settle)
