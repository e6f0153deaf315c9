import numpy as np
import pytest

from rfmeas.foot import foot_of_curve, read_curve


def step(codes=32, middle=15.0, width=1.5, low=380e-15, swing=90e-15):
    return low + swing / (1 + np.exp(-(np.arange(codes) - middle) / width))


def test_foot_lies_between_plateau_and_ten_percent():
    curve = step()
    share = (curve - curve[0]) / (curve[-1] - curve[0])
    foot = foot_of_curve(curve)

    # 2% and 10% of the step for this curve
    assert foot == {code for code in range(32) if 0.02 < share[code] < 0.10}
    assert foot == {10, 11}


def test_flat_curve_is_refused():
    with pytest.raises(ValueError, match="does not rise"):
        foot_of_curve(np.full(32, 380e-15))


def test_short_or_garbled_run_is_refused():
    good = "\n".join(f"point {code} {380e-15 + code * 1e-15:.6e}" for code in range(32))
    assert read_curve(good).shape == (32,)
    with pytest.raises(ValueError, match="31 well-formed points"):
        read_curve("\n".join(good.splitlines()[:31]))
    with pytest.raises(ValueError, match="well-formed"):
        read_curve(good.replace("point 7 ", "point 7 x "))
    with pytest.raises(ValueError, match="not finite"):
        read_curve(good.replace("point 7 3.870000e-13", "point 7 nan"))
