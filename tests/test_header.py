import pytest

from rfmeas import search_conditions, search_header

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

COLD = f"""* ss_cold
.lib {MODELS}/cornerMOSlv.lib mos_ss
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_wcs
.lib {MODELS}/cornerCAP.lib cap_wcs
.lib {MODELS}/cornerHBT.lib hbt_wcs
.lib {MODELS}/cornerDIO.lib dio_ss
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4
.temp -40
.param vdd=1.08
.param vref=1.2
"""

MISMATCH = f"""* tt_sample_7
.lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch
.lib {MODELS}/cornerRES.lib res_typ_mismatch
.lib {MODELS}/cornerCAP.lib cap_typ_mismatch
.option seed=7 reltol=1e-4
.temp 27
.param vdd=1.2
"""


def test_cold_header_rewrite():
    rewritten = search_header(COLD)
    before = COLD.splitlines()
    after = rewritten.splitlines()

    assert len(after) == len(before)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert changed == [(".temp -40", ".temp 27"), (".param vdd=1.08", ".param vdd=1.2")]
    assert search_conditions(rewritten) == {
        "process": "mos_ss",
        "res": "res_wcs",
        "cap": "cap_wcs",
        "temp": 27.0,
        "vdd": 1.2,
    }
    assert search_conditions(COLD)["temp"] == -40.0
    assert search_conditions(COLD)["vdd"] == 1.08


def test_nominal_sections_from_mismatch_header():
    nominal = search_header(MISMATCH, nominal=True)
    assert "_mismatch" not in nominal
    assert ".option seed=7 reltol=1e-4" in nominal
    assert search_conditions(nominal)["process"] == "mos_tt"
    assert search_conditions(nominal)["res"] == "res_typ"
    assert search_conditions(search_header(MISMATCH))["cap"] == "cap_typ_mismatch"


def test_vdd_among_other_parameters():
    header = COLD.replace(".param vdd=1.08\n.param vref=1.2", ".param vref=1.2 vdd=1.08 vss=0")
    assert ".param vref=1.2 vdd=1.2 vss=0" in search_header(header)


@pytest.mark.parametrize(
    "header, message",
    [
        (COLD.replace(".temp -40\n", ""), "no .temp"),
        (COLD + ".temp 85\n", "2 .temp"),
        (COLD.replace(".param vdd=1.08\n", ""), "no vdd"),
        (COLD + ".param vdd=1.32\n", "2 vdd"),
        (COLD.replace("reltol=1e-4", "reltol=1e-4 temp=-40"), "option line"),
    ],
)
def test_header_rewrite_refuses(header, message):
    with pytest.raises(ValueError, match=message):
        search_header(header)


def test_conditions_need_corner_libraries():
    with pytest.raises(ValueError, match="cornerres.lib"):
        search_conditions(COLD.replace("cornerRES.lib res_wcs", "cornerDIO.lib dio_ss"))
