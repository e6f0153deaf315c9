import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import beam  # noqa: E402

PERIOD = 1 / beam.CARRIER_HZ
START, STOP = 100e-9, 100e-9 + beam.WINDOW_CYCLES * PERIOD


def uneven_time(points=4000, seed=3):
    # solver steps are uneven, so the samples are too
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return START - 0.2e-9 + np.cumsum(steps) * (STOP - START + 0.4e-9) / steps.sum()


def test_phase_of_a_delayed_copy():
    time = uneven_time()
    source = 0.2 * np.sin(2 * np.pi * beam.CARRIER_HZ * time)
    # 2 ps late at 39 GHz is 28.08 degrees of lag
    output = 0.05 * np.sin(2 * np.pi * beam.CARRIER_HZ * (time - 2e-12))
    ratio = beam.phasor(time, output, START, STOP) / beam.phasor(time, source, START, STOP)
    assert np.degrees(np.angle(ratio)) == pytest.approx(-28.08, abs=0.05)
    assert abs(ratio) == pytest.approx(0.25, rel=1e-3)


def test_window_mean_of_a_ramp():
    time = uneven_time()
    values = 1e6 * (time - START)
    # mean of a ramp over the window is its value at the middle
    assert beam.window_mean(time, values, START, STOP) == pytest.approx(1e6 * (STOP - START) / 2, rel=1e-6)


@pytest.mark.parametrize("values", [[0.3, -0.5, 0.1], [0.1, -0.5, 0.3], [-0.5, 0.3, 0.1]])
def test_worst_keeps_the_largest_magnitude(values):
    assert beam.worst(values) == -0.5


def test_settling_files(tmp_path):
    # va falls from 10 mV above its final level with a 20 ns time constant and carries a 5 mV carrier ripple
    t0 = 10e-9
    time = np.arange(0, t0 + 420e-9, PERIOD / 50)
    after = np.clip(time - t0, 0, None)
    data = {"v(xdut.va)": 0.6 + 0.01 * np.exp(-after / 20e-9) + 0.005 * np.sin(2 * np.pi * beam.CARRIER_HZ * time),
            "v(xdut.vb)": np.full_like(time, 0.3), "v(xdut.vrf)": np.full_like(time, 0.4)}
    windows = [(t0 + centre - 0.5e-9, t0 + centre + 0.5e-9) for centre in beam.WINDOW_CENTRES]
    levels = [{"va": 0.6, "vb": 0.3, "vrf": 0.4}] * 3
    beam.write_settling(tmp_path / "settling_0_gated", time, data, t0, windows, [10.5, 10.25, 10.0], levels, 22, 29)

    lines = (tmp_path / "settling_0_gated_phase.txt").read_text().splitlines()
    assert lines[0].startswith("# entry 22 to 29")
    assert np.allclose(np.loadtxt(lines[2:]), [[100, 0.5], [300, 0.25], [400, 0]])

    controls = np.loadtxt(tmp_path / "settling_0_gated_controls.txt")
    assert controls[0, 0] == pytest.approx(0.5)
    # the mean over a nanosecond of an exponential, in mV, with the ripple gone
    expected = 10 * 20 * (np.exp(-controls[:, 0] / 20 + 0.025) - np.exp(-controls[:, 0] / 20 - 0.025))
    assert np.allclose(controls[:, 1], expected, atol=1e-4)
    assert np.allclose(controls[:, 2:], 0, atol=1e-9)
