"""ngspice sp output and Touchstone files as scikit-rf networks."""

import math
from pathlib import Path

import numpy as np
import skrf

REFERENCE_OHMS = 50.0

RAW_HEADER = ("frequency", "s_1_1", "s_1_1", "s_2_1", "s_2_1", "s_1_2", "s_1_2", "s_2_2", "s_2_2")
ROW_LENGTH = 9

FREQUENCY_SCALE = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
TOUCHSTONE_FORMS = ("ri", "ma", "db")


def make_network(frequency_hz, s, name=None):
    """Two-port network on a 50-ohm reference from a frequency grid in Hz and s[f, 2, 2]."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    s = np.asarray(s, dtype=complex)
    if frequency_hz.ndim != 1 or frequency_hz.size == 0:
        raise ValueError("frequency grid must be a non-empty 1-D array")
    if s.shape != (frequency_hz.size, 2, 2):
        raise ValueError(f"expected S of shape ({frequency_hz.size}, 2, 2), got {s.shape}")
    if np.any(np.diff(frequency_hz) <= 0):
        raise ValueError("frequency grid is not strictly increasing")

    frequency = skrf.Frequency.from_f(frequency_hz, unit="hz")
    network = skrf.Network(frequency=frequency, s=s, z0=REFERENCE_OHMS, name=name)
    network.frequency.unit = "ghz"
    return network


def _rows_to_s(rows, form):
    # Touchstone 1.0 puts a two-port row in the order S11 S21 S12 S22, as our wrdata call does.
    rows = np.asarray(rows, dtype=float)
    first = rows[:, 1::2]
    second = rows[:, 2::2]
    if form == "ri":
        values = first + 1j * second
    elif form == "ma":
        values = first * np.exp(1j * np.radians(second))
    else:
        values = 10 ** (first / 20) * np.exp(1j * np.radians(second))

    s = np.empty((rows.shape[0], 2, 2), dtype=complex)
    s[:, 0, 0] = values[:, 0]
    s[:, 1, 0] = values[:, 1]
    s[:, 0, 1] = values[:, 2]
    s[:, 1, 1] = values[:, 3]
    return s


def _parse_row(tokens, path, line_number):
    if len(tokens) != ROW_LENGTH:
        raise ValueError(f"{path}:{line_number}: expected {ROW_LENGTH} numbers, found {len(tokens)}")
    row = []
    for token in tokens:
        try:
            value = float(token)
        except ValueError:
            raise ValueError(f"{path}:{line_number}: not a number: {token!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{line_number}: not a finite number: {token!r}")
        row.append(value)
    return row


def _check_increasing(frequencies, line_numbers, path):
    for k in range(1, len(frequencies)):
        if frequencies[k] <= frequencies[k - 1]:
            raise ValueError(f"{path}:{line_numbers[k]}: frequency {frequencies[k]:g} does not increase")


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no such file: {path}")
    return path, path.read_text(encoding="ascii", errors="replace")


def read_raw(path, name=None):
    """Network from an ngspice wrdata file of S_1_1 S_2_1 S_1_2 S_2_2 written with
    wr_singlescale and wr_vecnames."""
    path, text = _text(path)
    lines = text.rstrip().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header line
    header = tuple(token.lower() for token in lines[0].split())
    if header != RAW_HEADER:
        raise ValueError(f"{path}:1: unexpected header {lines[0].strip()!r}, expected {' '.join(RAW_HEADER)}")

    # data rows
    rows = []
    line_numbers = []
    for number, line in enumerate(lines[1:], start=2):
        rows.append(_parse_row(line.split(), path, number))
        line_numbers.append(number)
    if not rows:
        raise ValueError(f"{path}: header but no data rows")
    _check_increasing([row[0] for row in rows], line_numbers, path)

    rows = np.asarray(rows)
    return make_network(rows[:, 0], _rows_to_s(rows, "ri"), name=name or path.stem)


def write_touchstone(network, path, form="ri"):
    """Write a two-port network as a Touchstone 1.0 .s2p file in GHz on 50 ohms."""
    path = Path(path)
    if form not in ("ri", "ma"):
        raise ValueError(f"unsupported Touchstone form {form!r}, use 'ri' or 'ma'")
    if path.suffix.lower() != ".s2p":
        raise ValueError(f"{path}: a two-port Touchstone file must end in .s2p")
    if network.nports != 2:
        raise ValueError(f"expected a two-port network, got {network.nports} ports")
    if not np.allclose(network.z0, REFERENCE_OHMS):
        raise ValueError("network reference impedance is not 50 ohms")

    network = network.copy()
    network.frequency.unit = "ghz"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = network.write_touchstone(return_string=True, skrf_comment=False, form=form)
    path.write_text(text, encoding="ascii")
    return path


def raw_to_touchstone(raw_path, touchstone_path, form="ri"):
    network = read_raw(raw_path, name=Path(touchstone_path).stem)
    write_touchstone(network, touchstone_path, form=form)
    return network


def _parse_options(tokens, path, line_number):
    unit, parameter, form, reference = "ghz", "s", "ma", REFERENCE_OHMS
    k = 0
    while k < len(tokens):
        token = tokens[k].lower()
        if token in FREQUENCY_SCALE:
            unit = token
        elif token in ("s", "y", "z", "h", "g"):
            parameter = token
        elif token in TOUCHSTONE_FORMS:
            form = token
        elif token == "r" and k + 1 < len(tokens):
            k += 1
            try:
                reference = float(tokens[k])
            except ValueError:
                raise ValueError(f"{path}:{line_number}: bad reference {tokens[k]!r}") from None
        else:
            raise ValueError(f"{path}:{line_number}: unknown option {tokens[k]!r}")
        k += 1

    if parameter != "s":
        raise ValueError(f"{path}:{line_number}: expected S parameters, got {parameter.upper()}")
    if reference != REFERENCE_OHMS:
        raise ValueError(f"{path}:{line_number}: reference is {reference:g} ohm, expected 50")
    return unit, form


def read_touchstone(path):
    """Read a two-port Touchstone 1.0 file back, refusing anything garbled."""
    path, text = _text(path)
    if path.suffix.lower() != ".s2p":
        raise ValueError(f"{path}: expected a .s2p file")

    # Our own parse, because scikit-rf quietly drops rows whose frequency
    # goes backwards and accepts a file with no data at all.
    options = None
    rows = []
    line_numbers = []
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            if options is not None:
                raise ValueError(f"{path}:{number}: second option line")
            options = _parse_options(content[1:].split(), path, number)
            continue
        if content.startswith("["):
            raise ValueError(f"{path}:{number}: Touchstone 2 keywords are not supported")
        if options is None:
            raise ValueError(f"{path}:{number}: data before the option line")
        rows.append(_parse_row(content.split(), path, number))
        line_numbers.append(number)

    if options is None:
        raise ValueError(f"{path}: no option line")
    if not rows:
        raise ValueError(f"{path}: no data rows")
    unit, form = options
    frequencies = [row[0] * FREQUENCY_SCALE[unit] for row in rows]
    _check_increasing(frequencies, line_numbers, path)

    # scikit-rf read, held against our parse
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: scikit-rf could not read it: {error}") from error
    if network.nports != 2 or len(network.f) != len(rows):
        raise ValueError(
            f"{path}: scikit-rf read {len(network.f)} points on {network.nports} ports, "
            f"the file has {len(rows)} rows of a two-port"
        )
    if not np.allclose(network.f, frequencies, rtol=1e-9, atol=0):
        raise ValueError(f"{path}: frequencies read by scikit-rf differ from the file")
    if not np.allclose(network.s, _rows_to_s(rows, form), rtol=1e-6, atol=1e-12):
        raise ValueError(f"{path}: S-parameters read by scikit-rf differ from the file")
    if not np.allclose(network.z0, REFERENCE_OHMS):
        raise ValueError(f"{path}: reference impedance is not 50 ohms")

    network.frequency.unit = "ghz"
    return network
