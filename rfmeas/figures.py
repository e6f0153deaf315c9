"""Phase error, loss and return loss of the 16-state sets."""

from dataclasses import dataclass

import numpy as np

STATES = 16
STATE_STEP_DEG = 360.0 / STATES

BANDS = {
    "n261": (27.5e9, 28.0e9, 28.35e9),
    "n260": (37.0e9, 38.0e9, 39.0e9, 40.0e9),
}
GRID_TOLERANCE_HZ = 0.1e9


@dataclass(frozen=True)
class LossFigures:
    mean_loss_db: float
    loss_deviation_db: float
    return_loss_db: float


def wrap180(degrees):
    """Map angles in degrees onto [-180, 180)."""
    return (np.asarray(degrees, dtype=float) + 180.0) % 360.0 - 180.0


def transmission_phase(network):
    """S21 phase in degrees, unwrapped over the network's own frequency grid."""
    return np.degrees(np.unwrap(np.angle(network.s[:, 1, 0])))


def _db_below_unity(magnitude, label):
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError(f"|{label}| is zero or not finite, so its dB value is undefined")
    return -20.0 * np.log10(magnitude)


def insertion_loss(network):
    """-20 log10 |S21| in dB at every grid point."""
    return _db_below_unity(np.abs(network.s[:, 1, 0]), "S21")


def return_loss(network):
    """(-20 log10 |S11|, -20 log10 |S22|) in dB at every grid point."""
    return (
        _db_below_unity(np.abs(network.s[:, 0, 0]), "S11"),
        _db_below_unity(np.abs(network.s[:, 1, 1]), "S22"),
    )


def _check_states(networks):
    networks = list(networks)
    if len(networks) != STATES:
        raise ValueError(f"expected {STATES} states, got {len(networks)}")
    grid = networks[0].f
    for k, network in enumerate(networks):
        if network.nports != 2:
            raise ValueError(f"state {k} is not a two-port network")
        if network.f.shape != grid.shape or not np.allclose(network.f, grid, rtol=1e-9, atol=0):
            raise ValueError(f"state {k} is on a different frequency grid from state 0")
    return networks, grid


def grid_index(grid_hz, frequency_hz):
    """Index of the grid point nearest to frequency_hz, which must lie within 0.1 GHz."""
    grid_hz = np.asarray(grid_hz, dtype=float)
    index = int(np.argmin(np.abs(grid_hz - frequency_hz)))
    if abs(grid_hz[index] - frequency_hz) > GRID_TOLERANCE_HZ:
        raise ValueError(
            f"no grid point within {GRID_TOLERANCE_HZ / 1e9:g} GHz of {frequency_hz / 1e9:g} GHz "
            f"(nearest is {grid_hz[index] / 1e9:g} GHz)"
        )
    return index


def phase_error(phases_deg):
    """Per-state phase errors and their RMS, in degrees, from 16 unwrapped phases at one
    frequency given in state order.

    State k is meant to lead state 0 by k x 22.5 degrees. The mean error over the states
    is removed before the RMS is taken.
    """
    phases = np.asarray(phases_deg, dtype=float)
    if phases.shape != (STATES,):
        raise ValueError(f"expected {STATES} phases, got shape {phases.shape}")
    if not np.all(np.isfinite(phases)):
        raise ValueError("phases contain a value that is not finite")

    targets = STATE_STEP_DEG * np.arange(STATES)
    errors = wrap180((phases - phases[0]) - targets)
    errors = errors - errors.mean()
    return errors, float(np.sqrt(np.mean(errors**2)))


def phase_error_at(networks, frequency_hz):
    """phase_error of 16 state networks at the grid point nearest frequency_hz."""
    networks, grid = _check_states(networks)
    index = grid_index(grid, frequency_hz)
    return phase_error([transmission_phase(network)[index] for network in networks])


def loss_figures(networks, band):
    """Worst mean loss, worst state deviation from that mean and least return loss over
    the judged frequencies of a band, for 16 state networks."""
    if band not in BANDS:
        raise ValueError(f"unknown band {band!r}, expected one of {', '.join(BANDS)}")
    networks, grid = _check_states(networks)
    indices = [grid_index(grid, frequency) for frequency in BANDS[band]]

    losses = np.array([insertion_loss(network)[indices] for network in networks])
    input_match = np.array([return_loss(network)[0][indices] for network in networks])
    output_match = np.array([return_loss(network)[1][indices] for network in networks])

    # states along axis 0, judged frequencies along axis 1
    means = losses.mean(axis=0)
    deviations = np.abs(losses - means).max(axis=0)

    return LossFigures(
        mean_loss_db=float(means.max()),
        loss_deviation_db=float(deviations.max()),
        return_loss_db=float(min(input_match.min(), output_match.min())),
    )
