import io
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"
GARBLED = ROOT / "tests" / "cases" / "garbled.s2p"

# the case's state errors have a mean of 0 and squares that add up to 90
STATE_ERRORS = np.array([0, 3, -2, 1, 0, -4, 2, 0, 5, -1, 0, 0, -3, 1, 2, -4])
KNOWN_RMS_DEG = np.sqrt(90 / 16)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)

    # the copy keeps the case's time, which may be older than the commit under test
    os.utime(folder / "report.json")
    return folder


def build(folder):
    return datasheet.build(folder, "the test case", CASE / "pending")


def row_of(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     -"):
            break
        cells.append(line[6:].strip())
    return cells


# known answer

def test_case_rows(run):
    text, _ = build(run)
    assert "the test case, ``signoff run signoff/rigduo.toml`` on commit" in text.splitlines()[0]

    # limit, source, typ ss_cold ss_hot ff_cold ff_hot, status
    assert row_of(text, "phase_error_28g") == ["<= 15 deg", "extracted load_pair", "2.5", "", "9.25", "16.5", "",
                                               "open"]
    assert row_of(text, "return_loss_n261") == [">= 6 dB", "extracted load_pair", "20", "", "18.5", "", "", "pass"]
    assert row_of(text, "mismatch_phase_worst_state")[2] == "1.5"
    assert row_of(text, "model_agreement_39g")[1] == "model and extracted load_pair"
    assert row_of(text, "bias_tracking")[1:3] == ["extracted load_pair", "16"]


def test_case_open_rows(run):
    text, _ = build(run)
    section = text.split("Rows not met", 1)[1].split("Plots", 1)[0]
    assert row_of(section, "phase_error_28g") == ["<= 15 deg", "16.5 at ff_cold",
                                                  "16.5 deg at ff_cold against 15 deg in this case"]
    assert row_of(section, "loss_mean_n261")[1:] == ["14.5 at ss_hot", "loss out of reach in this case"]
    assert row_of(section, "bias_tracking")[2] == "16 mV (at most 6) at typ"
    assert "   * - return_loss_n261" not in section


def test_case_phase_error_over_band(run):
    for band in datasheet.BAND_ORDER:
        networks = datasheet.read_band(run / "spec" / "sparams" / "typ", band)
        frequency, rms = datasheet.rms_error_curve(networks, band)
        assert frequency[0] >= min(datasheet.BANDS[band]) and frequency[-1] <= max(datasheet.BANDS[band])
        assert np.allclose(rms, KNOWN_RMS_DEG, atol=1e-6)

        # state k sits at k x 22.5 deg plus its error, at every frequency
        relative = datasheet.relative_phases(networks, band)
        assert np.allclose(relative[:, 0], 22.5 * np.arange(16) + STATE_ERRORS, atol=1e-6)


def test_case_mismatch_and_settling(run):
    phases, gains = datasheet.read_samples(run / "spec" / "mismatch")
    assert phases.shape == gains.shape == (3, 16)
    assert np.allclose(phases.std(axis=0, ddof=1), np.arange(16) / 10, atol=1e-6)
    steps = datasheet.read_settling(run / "spec" / "beam" / "typ")
    assert [(step["from"], step["to"]) for step in steps] == [(16, 31), (31, 16)]


def test_case_plots(run):
    _, plots = build(run)
    assert [plot.name for plot in plots] == ["phase", "rms_error", "loss", "return_loss", "mismatch", "settling"]
    for plot in plots:
        assert 0 < len(plot.png) <= datasheet.PNG_LIMIT_BYTES
        image = Image.open(io.BytesIO(plot.png))
        assert image.size == (640, 400)
        assert image.info["Software"] == "doc/datasheet.py"
        assert "the test case" in image.info["Source"]


# missing and garbled inputs

def test_missing_values(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.InputError, match="values.csv"):
        build(run)


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\nphase_error_28g,typ,four,deg,layout\n",
    "row,value,unit\nphase_error_28g,4.2,deg\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nphase_error_28g,typ,nan,deg,layout\n",
    "row,where,value,unit,netlist\nno_such_row,typ,1,deg,layout\n",
])
def test_garbled_values(run, text):
    (run / "spec" / "values.csv").write_text(text)
    with pytest.raises(datasheet.InputError):
        build(run)


def test_missing_report(run):
    (run / "report.json").unlink()
    with pytest.raises(datasheet.InputError, match="report.json"):
        build(run)


@pytest.mark.parametrize("change", ["truncate", "no_checks", "partial", "other_tree", "before_commit"])
def test_garbled_report(run, change):
    path = run / "report.json"
    if change == "truncate":
        path.write_text(path.read_text()[:200])
    elif change == "before_commit":
        os.utime(path, (0, 0))
    else:
        report = json.loads(path.read_text())
        if change == "no_checks":
            del report["checks"]
        elif change == "partial":
            report["not_run"] = ["drawn"]
        else:
            report["inputs"] = {name: "0" * 64 for name in report["inputs"]}
        path.write_text(json.dumps(report))
    with pytest.raises(datasheet.InputError):
        build(run)


def test_missing_touchstone(run):
    (run / "spec" / "sparams" / "typ" / "n260" / "state_07.s2p").unlink()
    with pytest.raises(datasheet.InputError, match="state_07.s2p"):
        build(run)


def test_garbled_touchstone(run):
    shutil.copy(GARBLED, run / "spec" / "sparams" / "typ" / "n261" / "state_03.s2p")
    with pytest.raises(datasheet.InputError, match="state_03.s2p"):
        build(run)


def test_garbled_mismatch_sample(run):
    log = run / "spec" / "mismatch" / "typ_sample_2" / "command.log"
    log.write_text(log.read_text().replace("gain_s09_db", "gain_s9_db"))
    with pytest.raises(datasheet.InputError, match="gain_s09_db"):
        build(run)


def test_missing_settling(run):
    (run / "spec" / "beam" / "typ" / "settling_1_gated_phase.txt").unlink()
    with pytest.raises(datasheet.InputError, match="settling_1_gated_phase.txt"):
        build(run)


def test_failure_writes_nothing(run, tmp_path):
    (run / "spec" / "sparams" / "typ" / "n261" / "state_00.s2p").write_text("# GHz S RI R 50\n")
    out = tmp_path / "doc"
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"), "--signoff", str(run),
                           "--out", str(out)], capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "nothing was written" in done.stderr
    assert not out.exists()


def test_idle_leakage_beside_dc_power(run):
    text, _ = build(run)
    assert "The register draws 442 nW of leakage while idle" in text


@pytest.mark.parametrize("text", ["route_violations = 0\n", "idle_leakage_nw = 4x2\n"])
def test_missing_or_garbled_leakage(run, text):
    (run / "spec" / "flow" / "typ" / "command.log").write_text(text)
    with pytest.raises(datasheet.InputError, match="idle_leakage_nw"):
        build(run)


def test_vref_condition_in_port_table(run):
    text, _ = build(run)
    assert row_of(text, "vref")[1].endswith("the state table does not correct an error in vref")


def test_compression_words_only_beside_the_row():
    # the case has no p1db_39g row, so its sheet carries no words on the compression figure
    assert datasheet.compression_words([{"name": "phase_error_28g"}]) == []
    words = " ".join(datasheet.compression_words([{"name": "p1db_39g"}]))
    assert "-10 dBm" in words and "overstates the 1 dB compression point" in words
