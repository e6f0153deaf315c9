import numpy as np
import pytest

from rfmeas.model import ModelError, read_grid
from rfmeas.search import CODES, choose_states, phase_slope

FREQUENCIES = np.array([37e9, 37.5e9, 38e9, 38.5e9, 39e9, 39.5e9, 40e9])
CENTRE = 4

# made-up DAC levels of 37.5 mV steps, so 22.5 degrees a code is 600 deg/V
LEVELS = 0.0375 * np.arange(CODES)


def grid(phase_deg, loss_db=None):
    """S-parameters of a made-up shifter: S21 from a phase map [a, b] and a loss map [a, b, f]."""
    if loss_db is None:
        loss_db = np.full((CODES, CODES, FREQUENCIES.size), 6.0)
    s = np.zeros((CODES, CODES, FREQUENCIES.size, 2, 2), dtype=complex)
    s[..., 1, 0] = 10 ** (-loss_db / 20) * np.exp(1j * np.radians(phase_deg))[:, :, None]
    s[..., 0, 1] = s[..., 1, 0]
    s[..., 0, 0] = s[..., 1, 1] = 0.1
    return s


def test_exact_states_are_found():
    codes_a, codes_b = np.meshgrid(np.arange(CODES), np.arange(CODES), indexing="ij")
    phase = 22.5 * codes_a + 0.7 * codes_b
    states = choose_states(FREQUENCIES, grid(phase), "n260", LEVELS)

    picked = np.array([phase[a, b] for a, b in states])
    errors = (picked - picked[0] - 22.5 * np.arange(16) + 180) % 360 - 180
    assert np.abs(errors).max() < 1e-9


def test_lossy_exact_pair_gives_way_to_a_flat_neighbour():
    codes_a, codes_b = np.meshgrid(np.arange(CODES), np.arange(CODES), indexing="ij")
    phase = 22.5 * codes_a + 3.0 * (codes_b > 0)
    loss = np.full((CODES, CODES, FREQUENCIES.size), 6.0)
    # state 5 exists exactly only at b = 0, and there it is 10 dB lossier
    loss[5, 0, :] = loss[21, 0, :] = 16.0
    states = choose_states(FREQUENCIES, grid(phase, loss), "n260", LEVELS)

    assert (5, 0) not in states and (21, 0) not in states


def test_slope_breaks_near_ties():
    codes_a, codes_b = np.meshgrid(np.arange(CODES), np.arange(CODES), indexing="ij")
    # a steep half (a < 16) and a shallow half (a >= 16) give the same phases
    phase = np.where(codes_a < 16, 22.5 * codes_a + 40.0 * np.sin(codes_b), 22.5 * (codes_a - 16))
    states = choose_states(FREQUENCIES, grid(phase), "n260", LEVELS)

    assert all(a >= 16 for a, _ in states)


def test_phase_slope_in_degrees_per_volt():
    codes_a, codes_b = np.meshgrid(np.arange(CODES), np.arange(CODES), indexing="ij")
    slope = phase_slope(45.0 * codes_a + 10.0 * codes_b, LEVELS)
    # 45 degrees per 37.5 mV step is 1200 deg/V
    assert slope == pytest.approx(np.full((CODES, CODES), 1200.0))


def test_phase_slope_follows_the_dac_levels():
    codes_a, codes_b = np.meshgrid(np.arange(CODES), np.arange(CODES), indexing="ij")
    # the span DAC: 18.75 mV a code, with code 10 to 11 twice as wide
    levels = 0.4 + 0.01875 * np.arange(CODES)
    levels[11:] += 0.01875
    slope = phase_slope(22.5 * codes_a, levels)
    assert slope[5, 3] == pytest.approx(1200.0)
    assert slope[10, 3] == pytest.approx(1200.0)
    assert slope[11, 3] == pytest.approx(1200.0)
    assert slope[11, 3] == pytest.approx(slope[12, 3])
    halved = phase_slope(22.5 * codes_a * (codes_a <= 10) + (225.0 + 22.5 * (codes_a - 10)) * (codes_a > 10), levels)
    assert halved[10, 0] == pytest.approx(1200.0)
    assert phase_slope(22.5 * codes_b, levels)[3, 10] == pytest.approx(1200.0)


def test_falling_dac_levels_fail():
    with pytest.raises(ValueError):
        phase_slope(np.zeros((CODES, CODES)), LEVELS[::-1])


def write_grid(path, rows):
    path.write_text("\n".join(rows) + "\n")


PAIRS = [(a, b) for a in range(CODES) for b in range(CODES)]


def test_grid_file_round_trip(tmp_path):
    rows = [f"{a} {b} {37e9:.6e} {-6 - a / 10:.6f} {a + b / 100:.6f}" for a, b in PAIRS]
    write_grid(tmp_path / "grid.txt", rows)
    s21 = read_grid(tmp_path / "grid.txt", 1, PAIRS)
    assert 20 * np.log10(abs(s21[3 * CODES + 7, 0])) == pytest.approx(-6.3)
    assert np.degrees(np.angle(s21[3 * CODES + 7, 0])) == pytest.approx(3.07)


def test_garbled_grid_fails(tmp_path):
    rows = [f"{a} {b} {37e9:.6e} -6 10" for a, b in PAIRS]
    rows[100] = rows[100].replace("-6", "-6x")
    write_grid(tmp_path / "grid.txt", rows)
    with pytest.raises(ModelError):
        read_grid(tmp_path / "grid.txt", 1, PAIRS)


def test_short_grid_fails(tmp_path):
    write_grid(tmp_path / "grid.txt", [f"{a} {b} {37e9:.6e} -6 10" for a, b in PAIRS[:-1]])
    with pytest.raises(ModelError):
        read_grid(tmp_path / "grid.txt", 1, PAIRS)


def test_pairs_out_of_order_fail(tmp_path):
    write_grid(tmp_path / "grid.txt", [f"{b} {a} {37e9:.6e} -6 10" for a, b in PAIRS])
    with pytest.raises(ModelError):
        read_grid(tmp_path / "grid.txt", 1, PAIRS)


def test_missing_grid_fails(tmp_path):
    with pytest.raises(OSError):
        read_grid(tmp_path / "absent.txt", 1, PAIRS)


def test_steep_nearest_pair_is_passed_over():
    codes_a, codes_b = np.meshgrid(np.arange(CODES), np.arange(CODES), indexing="ij")
    # exact phases on a steep ridge at b = 5 (45 deg per step, 1200 deg/V across b),
    # and the same phases 2 degrees off on a shallow plain elsewhere
    phase = 22.5 * (codes_a % 16) + 2.0
    phase = np.where(codes_b == 5, 22.5 * (codes_a % 16), phase)
    phase = phase + np.where(np.abs(codes_b - 5) <= 1, 45.0 * (codes_b - 5), 0.0)
    states = choose_states(FREQUENCIES, grid(phase), "n260", LEVELS)

    slopes = phase_slope(phase, LEVELS)
    assert all(slopes[a, b] <= 1000.0 for a, b in states)
    assert all(abs(b - 5) > 1 for _, b in states)


def test_too_few_pairs_under_the_cap_fail():
    codes_a, codes_b = np.meshgrid(np.arange(CODES), np.arange(CODES), indexing="ij")
    with pytest.raises(ValueError):
        choose_states(FREQUENCIES, grid(60.0 * codes_a + 60.0 * codes_b), "n260", LEVELS)


def test_band_edges_weigh_in():
    codes_a, codes_b = np.meshgrid(np.arange(CODES), np.arange(CODES), indexing="ij")
    # two copies of every centre phase: a > 15 keeps its step at every frequency, while
    # a < 16 leaves it by 5 degrees per GHz from the centre, in alternate directions
    phase = 22.5 * (codes_a % 16)
    s = grid(phase)
    sign = np.where(codes_a % 2, 1.0, -1.0) * (codes_a < 16)
    offset = 5.0 * sign[:, :, None] * (FREQUENCIES - FREQUENCIES[CENTRE])[None, None, :] / 1e9
    s[..., 1, 0] *= np.exp(1j * np.radians(offset))
    states = choose_states(FREQUENCIES, s, "n260", LEVELS)

    assert all(a >= 16 for a, _ in states)


def test_foot_codes_are_never_held():
    codes_a, codes_b = np.meshgrid(np.arange(CODES), np.arange(CODES), indexing="ij")
    # the exact phases sit at a = 0..15 with b = 13, the foot; off it every pair is 4 degrees out
    phase = np.where(codes_b == 13, 22.5 * codes_a, 22.5 * codes_a + 4.0)
    states = choose_states(FREQUENCIES, grid(phase), "n260", LEVELS, foot=[13, 14])

    assert all(a not in (13, 14) and b not in (13, 14) for a, b in states)


def test_pairs_over_the_power_limit_are_passed_over():
    codes_a, codes_b = np.meshgrid(np.arange(CODES), np.arange(CODES), indexing="ij")
    # two copies of every phase, a < 16 and a >= 16; the copy that draws more is dropped
    phase = 22.5 * (codes_a % 16) + 0.1 * codes_b
    for hungry in ("low", "high"):
        power = np.where((codes_a < 16) == (hungry == "low"), 0.7e-3, 0.5e-3)
        states = choose_states(FREQUENCIES, grid(phase), "n260", LEVELS, power=power, power_limit=0.6e-3)
        assert all((a >= 16) == (hungry == "low") for a, _ in states)
