import math
from pathlib import Path

import numpy as np
import pytest

from rfmeas import (
    insertion_loss,
    loss_figures,
    make_network,
    phase_error,
    phase_error_at,
    read_raw,
    transmission_phase,
    wrap180,
)

KNOWN_ERRORS = np.array([0, 3, -2, 1, 0, -4, 2, 0, 5, -1, 0, 0, -3, 1, 2, -4], dtype=float)


def ramp(step_deg, offset=0.0):
    return offset + step_deg * np.arange(16)


def test_wrap180():
    assert np.allclose(wrap180([180, -180, 540, -190, 0, 359]), [-180, -180, -180, 170, 0, -1])


# phase error

def test_ideal_ramp_has_no_error():
    errors, rms = phase_error(ramp(22.5, offset=-123.0))
    assert np.allclose(errors, 0, atol=1e-9)
    assert rms < 1e-9


def test_slope_error_ramp():
    # 1 degree per state too steep gives errors k - 7.5, so RMS = sqrt((16**2 - 1) / 12)
    errors, rms = phase_error(ramp(23.5))
    assert np.allclose(errors, np.arange(16) - 7.5)
    assert rms == pytest.approx(math.sqrt(255 / 12), abs=1e-9)


def test_known_errors_survive_wraps():
    # KNOWN_ERRORS has zero mean, so they come back unchanged
    phases = ramp(22.5, offset=200.0) + KNOWN_ERRORS
    phases[7] += 720.0
    phases[12] -= 360.0

    errors, rms = phase_error(phases)

    assert np.allclose(errors, KNOWN_ERRORS, atol=1e-9)
    assert rms == pytest.approx(math.sqrt(90 / 16), abs=1e-9)


def test_reversed_ramp_is_large():
    # -45 k degrees wrapped, less its mean of -22.5, has an RMS of sqrt(10631.25)
    errors, rms = phase_error(ramp(-22.5))
    assert rms == pytest.approx(math.sqrt(10631.25), abs=1e-9)


def test_phase_error_needs_sixteen_states():
    with pytest.raises(ValueError, match="16"):
        phase_error(ramp(22.5)[:15])
    with pytest.raises(ValueError, match="finite"):
        phase_error(np.append(ramp(22.5)[:15], np.nan))


# unwrapping over frequency

def delay_network(frequency_hz, delay_s, extra_deg=0.0):
    s21 = 0.5 * np.exp(1j * (np.radians(extra_deg) - 2 * np.pi * frequency_hz * delay_s))
    s = np.zeros((len(frequency_hz), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = 0.1
    s[:, 1, 0] = s[:, 0, 1] = s21
    return make_network(frequency_hz, s)


def test_delay_phase_is_unwrapped():
    # 100 ps gives -972 deg at 27 GHz, read as +108, then falls 36 deg per GHz
    grid = np.linspace(27e9, 40e9, 131)
    phase = transmission_phase(delay_network(grid, 100e-12))

    assert np.allclose(phase, 1080 - 360 * grid * 100e-12, atol=1e-9)
    assert phase[-1] - phase[0] == pytest.approx(-468.0)
    assert np.allclose(insertion_loss(delay_network(grid, 100e-12)), 20 * math.log10(2))


def test_phase_error_at_frequency_through_delays():
    grid = np.linspace(27e9, 40e9, 131)
    states = [delay_network(grid, (100 + 7 * k) * 1e-12, 22.5 * k + KNOWN_ERRORS[k]) for k in range(16)]

    # extra delay of 7 ps per state adds -7 * 0.36 * 39 = -98.28 deg per state at 39 GHz
    errors, rms = phase_error_at(states, 39e9)
    expected, expected_rms = phase_error(ramp(22.5 - 98.28) + KNOWN_ERRORS)

    assert np.allclose(errors, expected, atol=1e-9)
    assert rms == pytest.approx(expected_rms, abs=1e-9)

    straight = [delay_network(grid, 100e-12, 22.5 * k + KNOWN_ERRORS[k]) for k in range(16)]
    errors, rms = phase_error_at(straight, 39e9)
    assert np.allclose(errors, KNOWN_ERRORS, atol=1e-9)


# loss and return loss

N260_GRID = np.array([36.5, 37.0, 38.0, 39.0, 40.0, 40.5]) * 1e9

BASE_LOSS = np.array([12.0, 6.0, 6.5, 7.25, 7.0, 12.0])


def state_network(k):
    loss = BASE_LOSS.copy()
    loss += {5: 1.6, 12: -0.8}.get(k, 0.0)
    if k == 3:
        loss[1] += 2.4

    input_match = np.full(len(N260_GRID), 15.0)
    output_match = np.full(len(N260_GRID), 14.0)
    input_match[[0, -1]] = output_match[[0, -1]] = 3.0
    if k == 9:
        input_match[2] = 8.0
    if k == 2:
        output_match[4] = 7.5

    s = np.zeros((len(N260_GRID), 2, 2), dtype=complex)
    s[:, 0, 0] = 10 ** (-input_match / 20)
    s[:, 1, 1] = 10 ** (-output_match / 20)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (-loss / 20) * np.exp(1j * np.radians(22.5 * k))
    return make_network(N260_GRID, s)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_loss_figures_unequal_states(order):
    # At 37 GHz state 3 is 2.4 dB high, which lifts the mean by 0.2 dB and leaves it 2.2 dB
    # above. The worst mean is 7.25 + 0.05 dB at 39 GHz. The 12 dB and 3 dB points lie off
    # the judged frequencies and must not count.
    states = [state_network(k) for k in range(16)]
    if order == "reversed":
        states.reverse()

    figures = loss_figures(states, "n260")

    assert figures.mean_loss_db == pytest.approx(7.30, abs=1e-9)
    assert figures.loss_deviation_db == pytest.approx(2.2, abs=1e-9)
    assert figures.return_loss_db == pytest.approx(7.5, abs=1e-9)


def test_loss_figures_refuse_far_grid():
    # the 0.5 GHz grid of the series RC case has no point within 0.1 GHz of 28.35 GHz
    network = read_raw(Path(__file__).parent / "cases" / "series_rc_sp.txt")
    assert loss_figures([network] * 16, "n260").mean_loss_db > 0
    with pytest.raises(ValueError, match="28.35 GHz"):
        loss_figures([network] * 16, "n261")


def test_loss_figures_refuse_bad_sets():
    states = [state_network(k) for k in range(16)]
    with pytest.raises(ValueError, match="16 states"):
        loss_figures(states[:15], "n260")
    with pytest.raises(ValueError, match="band"):
        loss_figures(states, "n258")

    shifted = make_network(N260_GRID + 1e6, states[4].s)
    with pytest.raises(ValueError, match="frequency grid"):
        loss_figures(states[:4] + [shifted] + states[5:], "n260")
