import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import unit_cell  # noqa: E402

FINE = np.linspace(0.0, 1.2, 1201)


def tanh_step(control, middle=0.6, width=0.1, low=1e-15, high=3e-15):
    return low + (high - low) * (1 + np.tanh((control - middle) / width)) / 2


def tanh_point(share, middle=0.6, width=0.1):
    # share of the step between the sweep's own ends, not the asymptotes
    start = (1 + math.tanh((0.0 - middle) / width)) / 2
    stop = (1 + math.tanh((1.2 - middle) / width)) / 2
    level = start + share * (stop - start)
    return middle + width * math.atanh(2 * level - 1)


def full_rows():
    rows = []
    for arrangement, length, mode, frequency in unit_cell.expected_keys():
        for control in unit_cell.CONTROL:
            rows.append([arrangement, length, mode, frequency, control, 1e-4, 1e-2 + 1e-3 * control])
    return rows


def test_series_rc_gives_its_q_and_c():
    frequency, series_c, quality = 39e9, 2e-15, 25.0
    omega = 2 * math.pi * frequency
    series_r = 1 / (omega * series_c * quality)
    admittance = 20 / (series_r + 1 / (1j * omega * series_c))

    capacitance, found_q = unit_cell.capacitance_and_q(frequency, admittance, cells=20)
    assert found_q[0] == pytest.approx(quality, rel=1e-9)
    # Im(Y)/w is the parallel equivalent, 0.16 % below the series C at Q = 25
    assert capacitance[0] == pytest.approx(series_c * quality**2 / (1 + quality**2), rel=1e-9)
    assert capacitance[0] == pytest.approx(series_c, rel=2e-3)


def test_tanh_step_points():
    capacitance = tanh_step(FINE)
    figures = unit_cell.step(FINE, capacitance, 10 + 20 * FINE)

    assert figures["v50"] == pytest.approx(0.6, abs=1e-4)
    assert figures["v10"] == pytest.approx(tanh_point(0.1), abs=1e-4)
    assert figures["v90"] == pytest.approx(tanh_point(0.9), abs=1e-4)
    assert figures["v10"] == pytest.approx(0.4901, abs=1e-3)
    assert figures["c_min"] == pytest.approx(capacitance[0])
    assert figures["ratio"] == pytest.approx(capacitance[-1] / capacitance[0])
    assert (figures["q_low"], figures["q_high"]) == (10, 34)
    assert figures["q_mid"] == pytest.approx(22, abs=1e-3)


def test_falling_step_keeps_extremes_and_mirrors_points():
    rising = unit_cell.step(FINE, tanh_step(FINE), 10 + 20 * FINE)
    falling = unit_cell.step(FINE, tanh_step(FINE)[::-1], (10 + 20 * FINE)[::-1])

    for name in ("c_min", "c_max", "ratio", "q_low", "q_high"):
        assert falling[name] == pytest.approx(rising[name])
    for name in ("v10", "v50", "v90"):
        assert falling[name] == pytest.approx(1.2 - rising[name], abs=1e-9)
    assert falling["v10"] > falling["v90"]


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_inside_the_sweep(order):
    control = np.arange(5.0)
    capacitance = np.array([2.0, 1.0, 3.0, 5.0, 4.0])[::order]
    quality = np.array([8.0, 7.0, 6.0, 5.0, 4.0])[::order]
    figures = unit_cell.step(control, capacitance, quality)

    assert (figures["c_min"], figures["c_max"], figures["ratio"]) == (1.0, 5.0, 5.0)
    assert (figures["q_low"], figures["q_high"]) == (7.0, 5.0)
    assert figures["v50"] == pytest.approx(2.0)


def test_complete_sweeps_parse():
    curves = unit_cell.sweeps(full_rows())
    assert len(curves) == len(unit_cell.expected_keys())
    control, admittance = curves[(4, 0.45, 1, 39e9)]
    assert np.allclose(control, unit_cell.CONTROL)
    assert admittance[-1] == pytest.approx(complex(1e-4, 1e-2 + 1.2e-3))


@pytest.mark.parametrize("case", ["empty", "short", "garbled", "stranger", "missing"])
def test_bad_point_rows_raise(case):
    rows = full_rows()
    if case == "empty":
        rows = []
    elif case == "short":
        rows[5] = rows[5][:6]
    elif case == "garbled":
        rows[5][6] = float("nan")
    elif case == "stranger":
        rows[5][0] = 9
    else:
        del rows[5]
    with pytest.raises(ValueError):
        unit_cell.sweeps(rows)


@pytest.mark.parametrize("control, capacitance, quality", [
    ([], [], []),
    ([0.0, 0.5, 1.0], [1e-15, float("nan"), 2e-15], [5.0, 5.0, 5.0]),
    ([0.0, 0.5, 1.0], [1e-15, 1e-15, 1e-15], [5.0, 5.0, 5.0]),
    ([0.0, 1.0, 0.5], [1e-15, 2e-15, 3e-15], [5.0, 5.0, 5.0]),
    ([0.0, 0.5, 1.0], [1e-15, 2e-15], [5.0, 5.0, 5.0]),
])
def test_bad_curves_raise(control, capacitance, quality):
    with pytest.raises(ValueError):
        unit_cell.step(control, capacitance, quality)


@pytest.mark.parametrize("admittance", [[], [complex(float("nan"), 1.0)]])
def test_bad_admittance_raises(admittance):
    with pytest.raises(ValueError):
        unit_cell.capacitance_and_q(39e9, admittance)
