from pathlib import Path

import numpy as np
import pytest

from rfmeas import make_network, raw_to_touchstone, read_raw, read_touchstone, write_touchstone

CASES = Path(__file__).parent / "cases"
SERIES_RC = CASES / "series_rc_sp.txt"


def series_rc_s(frequency_hz):
    z = 50 + 1 / (2j * np.pi * frequency_hz * 1e-12)
    s = np.empty((len(frequency_hz), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = z / (z + 100)
    s[:, 1, 0] = s[:, 0, 1] = 100 / (z + 100)
    return s


def test_raw_series_rc_matches_closed_form():
    network = read_raw(SERIES_RC)

    assert len(network.f) == 27
    assert network.f[0] == pytest.approx(27e9)
    assert network.f[-1] == pytest.approx(40e9)
    assert np.allclose(network.z0, 50)
    assert np.allclose(network.s, series_rc_s(network.f), rtol=1e-6, atol=1e-8)


def test_raw_column_order(tmp_path):
    path = tmp_path / "order_sp.txt"
    path.write_text(
        " frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2\n"
        " 3.9e10 0.11 -0.12 0.21 -0.22 0.31 -0.32 0.41 -0.42\n"
    )
    network = read_raw(path)

    assert network.s[0, 0, 0] == 0.11 - 0.12j
    assert network.s[0, 1, 0] == 0.21 - 0.22j
    assert network.s[0, 0, 1] == 0.31 - 0.32j
    assert network.s[0, 1, 1] == 0.41 - 0.42j

    # scikit-rf's reading of the written file is held against our own column order
    write_touchstone(network, tmp_path / "order.s2p", form="ma")
    assert np.allclose(read_touchstone(tmp_path / "order.s2p").s, network.s, rtol=1e-12)


@pytest.mark.parametrize("form", ["ri", "ma"])
def test_touchstone_round_trip(tmp_path, form):
    original = read_raw(SERIES_RC)
    path = tmp_path / "series_rc.s2p"

    raw_to_touchstone(SERIES_RC, path, form=form)
    option_line = [line for line in path.read_text().splitlines() if line.startswith("#")]
    back = read_touchstone(path)

    assert option_line[0].split()[:4] == ["#", "GHz", "S", form.upper()]
    assert np.allclose(back.f, original.f, rtol=1e-12)
    assert np.allclose(back.s, original.s, rtol=1e-12, atol=1e-15)


def test_touchstone_needs_s2p_name(tmp_path):
    network = make_network([27e9, 28e9], np.full((2, 2, 2), 0.5 + 0j))
    with pytest.raises(ValueError, match="s2p"):
        write_touchstone(network, tmp_path / "series_rc.txt")


# garbled and missing raw files

def raw_variant(tmp_path, edit):
    lines = SERIES_RC.read_text().splitlines()
    path = tmp_path / "variant_sp.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_token(line, position, token):
    tokens = line.split()
    tokens[position] = token
    return " " + " ".join(tokens)


RAW_EDITS = {
    "no header": (lambda lines: lines[1:], "header"),
    "wrong vector": (lambda lines: [lines[0].replace("S_2_1", "S_3_1")] + lines[1:], "header"),
    "short row": (lambda lines: lines[:5] + [" ".join(lines[5].split()[:8])] + lines[6:], "9 numbers"),
    "extra column": (lambda lines: lines[:3] + [lines[3] + " 1.0"] + lines[4:], "9 numbers"),
    "text": (lambda lines: lines[:7] + [replace_token(lines[7], 4, "abc")] + lines[8:], "not a number"),
    "nan": (lambda lines: lines[:7] + [replace_token(lines[7], 2, "nan")] + lines[8:], "finite"),
    "blank line": (lambda lines: lines[:9] + [""] + lines[9:], "9 numbers"),
    "frequency back": (lambda lines: lines[:4] + [lines[5], lines[4]] + lines[6:], "does not increase"),
    "repeated frequency": (lambda lines: lines[:4] + [lines[4], lines[4]] + lines[5:], "does not increase"),
    "header only": (lambda lines: lines[:1], "no data rows"),
    "empty": (lambda lines: [], "empty"),
}


@pytest.mark.parametrize("case", RAW_EDITS)
def test_raw_garbled_variants_fail(tmp_path, case):
    edit, message = RAW_EDITS[case]
    with pytest.raises(ValueError, match=message):
        read_raw(raw_variant(tmp_path, edit))


def test_raw_garbled_case_fails():
    with pytest.raises(ValueError, match="expected 9 numbers, found 6"):
        read_raw(CASES / "garbled_sp.txt")


def test_raw_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "missing_sp.txt")


# garbled and missing Touchstone files

def test_touchstone_garbled_case_fails():
    # scikit-rf alone keeps only the first two rows of this file
    with pytest.raises(ValueError, match="does not increase"):
        read_touchstone(CASES / "garbled.s2p")


GOOD_ROW = "27.0 0.33 -0.02 0.66 0.02 0.66 0.02 0.33 -0.02"
NEXT_ROW = "27.5 0.33 -0.02 0.66 0.02 0.66 0.02 0.33 -0.02"

TOUCHSTONE_TEXTS = {
    "text": (f"# GHz S RI R 50\n{GOOD_ROW}\n27.5 0.33 -0.02 0.66 x 0.66 0.02 0.33 -0.02\n", "not a number"),
    "short row": (f"# GHz S RI R 50\n{GOOD_ROW}\n{NEXT_ROW[:-6]}\n", "9 numbers"),
    "no rows": ("# GHz S RI R 50\n! nothing here\n", "no data rows"),
    "no option line": (f"{GOOD_ROW}\n{NEXT_ROW}\n", "option line"),
    "two option lines": (f"# GHz S RI R 50\n{GOOD_ROW}\n# GHz S RI R 50\n{NEXT_ROW}\n", "second option line"),
    "75 ohm": (f"# GHz S RI R 75\n{GOOD_ROW}\n{NEXT_ROW}\n", "reference"),
    "Y parameters": (f"# GHz Y RI R 50\n{GOOD_ROW}\n{NEXT_ROW}\n", "expected S"),
    "version 2": (f"[Version] 2.0\n# GHz S RI R 50\n{GOOD_ROW}\n", "Touchstone 2"),
}


@pytest.mark.parametrize("case", TOUCHSTONE_TEXTS)
def test_touchstone_garbled_variants_fail(tmp_path, case):
    text, message = TOUCHSTONE_TEXTS[case]
    path = tmp_path / "variant.s2p"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_touchstone(path)


def test_touchstone_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_touchstone(tmp_path / "missing.s2p")
