"""State-table search on the real-number model, with parameters from block runs at the corner."""

import tomllib
from pathlib import Path

import numpy as np

from .channel import BAND_BIT, LIMITS
from .figures import BANDS, STATE_STEP_DEG, STATES, wrap180
from .foot import foot_codes
from .header import search_conditions, search_header
from .model import make_params, read_power, run_model_grid

CODES = 32
# search frequencies of each band (first, last, points), the judged ones among them
SWEEPS = {
    "n261": (27.5e9, 28.35e9, 18),
    "n260": (37e9, 40e9, 7),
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

# Steeper pairs turn DAC offsets, bias drift and the settling tail into phase error. The span
# DAC's output sigma of 0.35 mV and its 16.5 ns tail at ss_hot leave room for 1200 deg/V, where
# 1000 deg/V left no pair between some states of n261.
SLOPE_CAP_DEG_PER_V = 1200.0

# The power row is judged at typical, so only a search at the typical process drops pairs over it.
POWER_PROCESS = "mos_tt"


def power_limit_watts():
    """The dc_power row's limit, from the locked limits."""
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "dc_power"]
    if len(rows) != 1 or rows[0].get("unit") != "mW" or "max" not in rows[0]:
        raise ValueError("the limits hold no single dc_power row with a maximum in mW")
    return rows[0]["max"] * 1e-3


def _judged(frequencies, band):
    indices = []
    for frequency in BANDS[band]:
        index = int(np.argmin(np.abs(frequencies - frequency)))
        if abs(frequencies[index] - frequency) > 1e6:
            raise ValueError(f"search grid has no point at {frequency / 1e9:g} GHz")
        indices.append(index)
    return indices


def phase_slope(phase, levels):
    """Largest |d phase / d control| in degrees per volt at each code pair, from neighbours, with
    the DAC's output level of each code in volts."""
    volts = np.diff(np.asarray(levels, dtype=float))
    if volts.shape != (CODES - 1,) or not np.all(volts > 0):
        raise ValueError(f"DAC levels must rise over {CODES} codes")
    slopes = []
    for axis in (0, 1):
        step = wrap180(np.diff(phase, axis=axis)) / (volts[:, None] if axis == 0 else volts[None, :])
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


def choose_states(frequencies, s, band, levels, slope_cap=SLOPE_CAP_DEG_PER_V, foot=(), power=None, power_limit=None):
    """16 code pairs (state order) for one band.

    Only pairs whose phase slope at the band centre is within slope_cap, with neither code in
    foot and, when power is given as [code_a, code_b] in watts, within power_limit, take part. State k aims at phase0 + k x 22.5 degrees at every judged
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
    slope_all = phase_slope(np.degrees(np.angle(s[:, :, centre_index, 1, 0])), levels).ravel()

    codes = np.arange(CODES)
    off_foot = ~np.isin(codes, list(foot))
    usable = (off_foot[:, None] & off_foot[None, :]).ravel()
    if power is not None:
        usable &= (np.asarray(power) <= power_limit).ravel()
    allowed = np.flatnonzero((slope_all <= slope_cap) & usable)
    if allowed.size < STATES:
        raise ValueError(f"only {allowed.size} code pairs lie within the {slope_cap:g} deg/V slope cap, "
                         "off the foot and within the power limit")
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


def state_slopes(frequencies, s, band, states, levels):
    """Phase slope (deg/V) at the band centre of each chosen pair, from the search grid."""
    centre = int(np.argmin(np.abs(frequencies - CENTRES[band])))
    slope = phase_slope(np.degrees(np.angle(s[:, :, centre, 1, 0])), levels)
    return [float(slope[a, b]) for a, b in states]


def model_grid(band, params, folder):
    """Frequencies and S (S21 alone filled) as [code_a, code_b, frequency, 2, 2] of one band's
    search sweep, from the model."""
    first, last, points = SWEEPS[band]
    frequencies = np.linspace(first, last, points)
    s21 = run_model_grid(params, Path(folder) / f"model_{band}", BAND_BIT[band], list(frequencies))
    s = np.zeros((CODES, CODES, len(frequencies), 2, 2), dtype=complex)
    s[..., 1, 0] = s21.reshape(CODES, CODES, len(frequencies))
    return frequencies, s


def search_band(band, header_path, cells_path, folder, foot=None, params=None):
    """16 code pairs of one band, with the model grid's frequencies and S-parameters. The model's
    parameters and the foot codes are run from the header unless given."""
    folder = Path(folder)
    if params is None:
        params = make_params(header_path, cells_path, folder, "search")
    frequencies, s = model_grid(band, params, folder)
    if foot is None:
        foot = foot_codes(header_path, cells_path, folder)

    # DC power of each pair: rf_bias and both DACs from vref, at the search's conditions
    bias, levels, dac_power = read_power(params)
    power = bias + dac_power[:, None] + dac_power[None, :]
    limit = power_limit_watts()
    process = search_conditions(Path(header_path).read_text())["process"]
    judged = process == POWER_PROCESS
    states = choose_states(frequencies, s, band, levels, foot=foot, power=power if judged else None, power_limit=limit)
    slopes = state_slopes(frequencies, s, band, states, levels)
    print(f"{band} search on the model: code_a/code_b (slope deg/V) " +
          " ".join(f"{a}/{b} ({slope:.0f})" for (a, b), slope in zip(states, slopes)))
    worst = max(power[a, b] for a, b in states)
    print(f"{band} worst chosen pair draws {worst * 1e3:.3f} mW from vref with rf_bias "
          f"(limit {limit * 1e3:g} mW, {'applied' if judged else 'not applied'} at process {process}); "
          f"{int((power > limit).sum())} of {CODES * CODES} pairs exceed it")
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
    params = make_params(header, cells_path, folder, "search")
    foot = foot_codes(header, cells_path, folder)
    table = [(0, 0)] * (2 * STATES)
    for band in bands:
        states = search_band(band, header, cells_path, folder, foot, params)[0]
        table[BAND_BIT[band] * STATES:(BAND_BIT[band] + 1) * STATES] = states
    return table


def write_table(table, path, bands=("n261", "n260")):
    """The searched entries of a table, one band or both, as comment lines."""
    lines = ["* state table: entry = band x 16 + state, code_a code_b, written by rfmeas.search"]
    for band in bands:
        first = BAND_BIT[band] * STATES
        lines += [f"* {index:2d} {a:2d} {b:2d}" for index, (a, b) in enumerate(table[first:first + STATES], first)]
    Path(path).write_text("\n".join(lines) + "\n")
