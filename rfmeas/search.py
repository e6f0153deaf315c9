"""State-table search on the transistor-level shifter."""

from pathlib import Path

import numpy as np

from .channel import BAND_BIT, LOGIC_HIGH, PORTS, code_bit_lines, code_sources, includes
from .runner import run_ngspice
from .figures import BANDS, STATE_STEP_DEG, STATES, wrap180
from .foot import foot_codes
from .header import search_conditions, search_header

CODES = 32
LSB_VOLTS = 1.2 / CODES
SWEEPS = {
    "n261": "sp lin 18 27.5e9 28.35e9",
    "n260": "sp lin 7 37e9 40e9",
}
CENTRES = {"n261": 28.0e9, "n260": 39.0e9}

# cost weights: degrees of phase error traded against dB of loss deviation
LOSS_MARGIN_DB = 2.3
DEG_PER_DB = 1.0
NEAR_TIE_DEG = 0.5
REFINE_PASSES = 4
CANDIDATES = 40

# Band-edge RMS errors count at half the weight of the centre's, so the held table does not
# trade the judged centre for the edges.
EDGE_WEIGHT = 0.5

# Steeper pairs turn DAC offsets, bias drift and the settling tail into phase error.
SLOPE_CAP_DEG_PER_V = 1000.0

DECK = """* Rigduo table search, {band}
{includes}
{ports}
{code_sources}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
let code_a = 0
while code_a < {codes}
{bits_a}
  let code_b = 0
  while code_b < {codes}
{bits_b}
    {sweep}
    wrdata {raw} S_1_1 S_2_1 S_1_2 S_2_2
    destroy
    let code_b = code_b + 1
  end
  let code_a = code_a + 1
end
echo "search grid done"
.endc
.end
"""


def grid_deck(band, header_path, cells_path, raw_name):
    return DECK.format(
        band=band, includes=includes(header_path, cells_path), ports=PORTS.replace("{", "{{").replace("}", "}}"),
        code_sources=code_sources(LOGIC_HIGH * BAND_BIT[band]), codes=CODES, bits_a=code_bit_lines("a", "  "),
        bits_b=code_bit_lines("b", "    "), sweep=SWEEPS[band], raw=raw_name,
    )


def read_grid(raw_path, points):
    """(frequencies, S as [code_a, code_b, frequency, 2, 2]) from the appended wrdata file."""
    rows = []
    header = None
    for number, line in enumerate(Path(raw_path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == "frequency":
            header = header or words
            if words != header:
                raise ValueError(f"{raw_path}:{number}: header changed: {line.strip()!r}")
            continue
        if len(words) != 9:
            raise ValueError(f"{raw_path}:{number}: expected 9 numbers, got {len(words)}")
        rows.append([float(word) for word in words])
    if header is None:
        raise ValueError(f"{raw_path} has no header line")
    data = np.array(rows)
    if data.shape[0] != CODES * CODES * points:
        raise ValueError(f"{raw_path} holds {data.shape[0]} rows, expected {CODES * CODES * points}")
    data = data.reshape(CODES, CODES, points, 9)
    frequencies = data[0, 0, :, 0]
    if not np.allclose(data[..., 0], frequencies):
        raise ValueError(f"{raw_path}: the frequency grid differs between code pairs")
    s = np.empty((CODES, CODES, points, 2, 2), dtype=complex)
    for column, (row, col) in zip((1, 3, 5, 7), ((0, 0), (1, 0), (0, 1), (1, 1))):
        s[..., row, col] = data[..., column] + 1j * data[..., column + 1]
    return frequencies, s


def _judged(frequencies, band):
    indices = []
    for frequency in BANDS[band]:
        index = int(np.argmin(np.abs(frequencies - frequency)))
        if abs(frequencies[index] - frequency) > 1e6:
            raise ValueError(f"search grid has no point at {frequency / 1e9:g} GHz")
        indices.append(index)
    return indices


def phase_slope(phase):
    """Largest |d phase / d control| in degrees per volt at each code pair, from neighbours."""
    slopes = []
    for axis in (0, 1):
        step = wrap180(np.diff(phase, axis=axis)) / LSB_VOLTS
        padded = np.abs(step)
        forward = np.concatenate([padded, np.take(padded, [-1], axis=axis)], axis=axis)
        backward = np.concatenate([np.take(padded, [0], axis=axis), padded], axis=axis)
        slopes.append(np.maximum(forward, backward))
    return np.maximum(*slopes)


def _score(phases, losses, centre):
    """(weighted RMS error, centre RMS error, loss deviation) of a set; phases and losses are
    [state, judged frequency], each frequency taken relative to state 0 with its mean removed."""
    errors = wrap180(phases - phases[0] - STATE_STEP_DEG * np.arange(STATES)[:, None])
    errors = errors - errors.mean(axis=0)
    rms = np.sqrt(np.mean(errors ** 2, axis=0))
    edges = np.delete(rms, centre)
    weighted = np.sqrt(rms[centre] ** 2 + EDGE_WEIGHT * np.mean(edges ** 2)) if edges.size else rms[centre]
    deviation = np.abs(losses - losses.mean(axis=0)).max()
    return float(weighted), float(rms[centre]), float(deviation)


def choose_states(frequencies, s, band, slope_cap=SLOPE_CAP_DEG_PER_V, foot=()):
    """16 code pairs (state order) for one band.

    Only pairs whose phase slope at the band centre is within slope_cap, and with neither
    code in foot, take part. State k aims at phase0 + k x 22.5 degrees at every judged
    frequency of the band. A set's cost is its weighted RMS error plus DEG_PER_DB for each dB
    that a state's loss, at any judged frequency, lies more than LOSS_MARGIN_DB from the
    set's mean there. We scan phase0 and the loss level at the centre, take the smallest slope
    among near ties, then refine one state at a time against the whole cost.
    """
    judged = _judged(frequencies, band)
    centre_index = int(np.argmin(np.abs(frequencies - CENTRES[band])))
    centre = judged.index(centre_index)
    phase_all = np.degrees(np.angle(s[:, :, judged, 1, 0])).reshape(CODES * CODES, -1)
    loss_all = -20 * np.log10(np.abs(s[:, :, judged, 1, 0])).reshape(CODES * CODES, -1)
    slope_all = phase_slope(np.degrees(np.angle(s[:, :, centre_index, 1, 0]))).ravel()

    codes = np.arange(CODES)
    off_foot = ~np.isin(codes, list(foot))
    usable = (off_foot[:, None] & off_foot[None, :]).ravel()
    allowed = np.flatnonzero((slope_all <= slope_cap) & usable)
    if allowed.size < STATES:
        raise ValueError(f"only {allowed.size} code pairs lie within the {slope_cap:g} deg/V slope cap and off the foot")
    phases, loss, slope = phase_all[allowed], loss_all[allowed], slope_all[allowed]
    phase = phases[:, centre]

    def pick(target, level):
        deviation = np.maximum(0, np.abs(loss - level).max(axis=1) - LOSS_MARGIN_DB)
        cost = np.abs(wrap180(phase - target)) + DEG_PER_DB * deviation
        near = np.flatnonzero(cost <= cost.min() + NEAR_TIE_DEG)
        return int(near[np.argmin(slope[near])])

    def total(picks):
        weighted, _, deviation = _score(phases[picks], loss[picks], centre)
        return weighted + DEG_PER_DB * max(0.0, deviation - LOSS_MARGIN_DB)

    best = None
    lowest = loss.mean(axis=1).min()
    for level in np.arange(lowest, lowest + 12.0, 0.5):
        for offset in np.arange(0.0, STATE_STEP_DEG, 1.0):
            picks = [pick(offset + k * STATE_STEP_DEG, level) for k in range(STATES)]
            # one more pass against the set's own mean loss at each frequency
            level_set = loss[picks].mean(axis=0)
            picks = [pick(offset + k * STATE_STEP_DEG, level_set) for k in range(STATES)]
            score = total(picks)
            if best is None or score < best[0]:
                best = (score, picks)

    # state-by-state refinement on the whole cost
    score, picks = best
    for _ in range(REFINE_PASSES):
        improved = False
        for k in range(STATES):
            if k:
                miss = np.abs(wrap180(phases - phases[picks[0]] - k * STATE_STEP_DEG)).mean(axis=1)
                order = np.argsort(miss)[:CANDIDATES]
            else:
                order = np.arange(len(allowed))
            for candidate in order:
                trial = picks[:k] + [int(candidate)] + picks[k + 1:]
                trial_score = total(trial)
                if trial_score < score - 1e-9:
                    score, picks, improved = trial_score, trial, True
        if not improved:
            break
    return [divmod(int(allowed[index]), CODES) for index in picks]


def state_slopes(frequencies, s, band, states):
    """Phase slope (deg/V) at the band centre of each chosen pair, from the search grid."""
    centre = int(np.argmin(np.abs(frequencies - CENTRES[band])))
    slope = phase_slope(np.degrees(np.angle(s[:, :, centre, 1, 0])))
    return [float(slope[a, b]) for a, b in states]


def search_band(band, header_path, cells_path, folder, foot=None):
    """16 code pairs of one band, with the grid's frequencies and S-parameters. The foot codes
    are run from the header unless given."""
    folder = Path(folder)
    deck = folder / f"search_{band}.sp"
    raw = f"search_{band}.txt"
    (folder / raw).unlink(missing_ok=True)
    deck.write_text(grid_deck(band, header_path, cells_path, raw))
    run_ngspice(deck, folder / f"search_{band}.log")
    points = int(SWEEPS[band].split()[2])
    frequencies, s = read_grid(folder / raw, points)
    if foot is None:
        foot = foot_codes(header_path, cells_path, folder)
    states = choose_states(frequencies, s, band, foot=foot)
    slopes = state_slopes(frequencies, s, band, states)
    print(f"{band} search: code_a/code_b (slope deg/V) " +
          " ".join(f"{a}/{b} ({slope:.0f})" for (a, b), slope in zip(states, slopes)))
    return states, frequencies, s


def write_search_header(header_text, folder, nominal=False):
    """The search's own header in the folder; prints the conditions it sets."""
    text = search_header(header_text, nominal=nominal)
    conditions = search_conditions(text)
    print("search conditions: process {process}, res {res}, cap {cap}, {temp:g} C, vdd {vdd:g} V".format(**conditions))
    header = Path(folder) / "search_header.spice"
    header.write_text(text)
    return header


def search_table(header_text, cells_path, folder, nominal=False, bands=("n261", "n260")):
    """The 32-entry table {band, state} -> (code_a, code_b), searched at 1.2 V and 27 C with
    the header's process, res and cap. Prints the conditions it used."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = write_search_header(header_text, folder, nominal)
    foot = foot_codes(header, cells_path, folder)
    table = [(0, 0)] * (2 * STATES)
    for band in bands:
        states = search_band(band, header, cells_path, folder, foot)[0]
        table[BAND_BIT[band] * STATES:(BAND_BIT[band] + 1) * STATES] = states
    return table


def write_table(table, path, bands=("n261", "n260")):
    """The searched entries of a table, one band or both, as comment lines."""
    lines = ["* state table: entry = band x 16 + state, code_a code_b, written by rfmeas.search"]
    for band in bands:
        first = BAND_BIT[band] * STATES
        lines += [f"* {index:2d} {a:2d} {b:2d}" for index, (a, b) in enumerate(table[first:first + STATES], first)]
    Path(path).write_text("\n".join(lines) + "\n")
