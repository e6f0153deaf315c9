import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dac5_check  # noqa: E402


LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
out_code0_v = 0.401003
out_code31_v = 0.980557
lsb_mv = 18.75
inl_worst_lsb = 0.0650472
dnl_worst_lsb = 0.0752973
rout_worst_ohm = 2749.73
vref_power_worst_mw = 0.246349
vref_power_worst_code = 11
out_start           =  4.010032e-01
settle_quarter_lsb_ns = 29.5111
"""


def test_figures_are_read_by_name():
    values = dac5_check.figures(LOG)
    assert values["out_code31_v"] == pytest.approx(0.980557)
    assert values["vref_power_worst_code"] == 11
    assert values["settle_quarter_lsb_ns"] == pytest.approx(29.5111)


@pytest.mark.parametrize("old, new", [("inl_worst_lsb = 0.0650472\n", ""),
                                      ("rout_worst_ohm = 2749.73", "rout_worst_ohm = "),
                                      ("settle_quarter_lsb_ns = 29.5111", "settle_quarter_lsb_ns = 29.5x")])
def test_missing_or_garbled_figure_fails(old, new):
    assert old in LOG
    with pytest.raises(SystemExit):
        dac5_check.figures(LOG.replace(old, new))


def test_repeated_figure_fails():
    with pytest.raises(SystemExit):
        dac5_check.figures(LOG + "inl_worst_lsb = 0.1\n")


def test_ideal_transfer_spans_the_step():
    from rfmeas.channel import dac_level, dac_lsb

    assert dac_level(0, 1.2) == pytest.approx(0.4)
    assert dac_level(31, 1.2) == pytest.approx(0.98125)
    assert dac_level(17, 1.2) - dac_level(16, 1.2) == pytest.approx(dac_lsb(1.2)) == pytest.approx(0.01875)
