import shutil

import numpy as np
import pytest

from rfmeas.figures import STATE_STEP_DEG, STATES
from rfmeas.lut import readable_table
from rfmeas.model import (POWER, ModelError, frame_words, model_error, read_block_results, read_power,
                           run_model_grid, spice_number, wiring, write_power)

CASE = "tests/cases/model/params.txt"
STEPS = STATE_STEP_DEG * np.arange(STATES)


def s21(phases, gain_db=-10.0):
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phases))


def test_equal_phases_with_an_offset_agree():
    assert model_error(s21(STEPS + 30.0), s21(STEPS - 100.0)) == pytest.approx(0.0, abs=1e-9)


def test_known_answer():
    # alternate states one degree high and one degree low, around any offset
    difference = np.where(np.arange(STATES) % 2, 1.0, -1.0)
    assert model_error(s21(STEPS + 5.0 + difference), s21(STEPS + 5.0)) == pytest.approx(1.0)


def test_unequal_states_in_both_orders():
    uneven = np.array([0, 20, 47, 66, 95, 110, 133, 160, 178, 203, 229, 245, 270, 300, 313, 340], dtype=float)
    other = uneven + np.linspace(0.0, 6.0, STATES)
    forward = model_error(s21(uneven), s21(other))
    backward = model_error(s21(other), s21(uneven))
    assert forward == pytest.approx(backward)
    expected = np.linspace(0.0, 6.0, STATES)
    assert forward == pytest.approx(np.std(expected))


def test_wrap_across_180_degrees():
    model = s21(STEPS + 179.0)
    transistors = s21(STEPS - 179.5)
    assert model_error(model, transistors) == pytest.approx(0.0, abs=1e-9)


def test_wrong_state_count_fails():
    with pytest.raises(ValueError):
        model_error(s21(np.zeros(15)), s21(np.zeros(15)))


def test_load_file_frames():
    table = [(state, 31 - state) for state in range(2 * STATES)]
    lines = frame_words(table).splitlines()
    assert len(lines) == 32
    assert lines[0] == "00000" "00000" "11111"
    assert lines[17] == "10001" "10001" "01110"


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        frame_words([(32, 0)] * (2 * STATES))


def test_readable_table_errors():
    table = [(1, 2)] * (2 * STATES)
    phases = list(STEPS + 10.0) + list(STEPS - 50.0 + np.where(np.arange(STATES) == 3, 2.0, 0.0))
    text = readable_table(table, phases, [-12.0] * (2 * STATES), "case")
    rows = [line.split() for line in text.splitlines() if not line.startswith("#")]
    assert len(rows) == 32
    assert float(rows[5][7]) == pytest.approx(0.0, abs=0.01)
    assert float(rows[16 + 3][7]) == pytest.approx(2.0 - 2.0 / STATES, abs=0.01)


def test_drawn_wiring_sums_and_bridges():
    text = """.subckt load_pair ta n1a p2a sa tb n1b p2b sb va vb sw vrf vref vss
C1 n1a vss 20f
C2 n1a vrf 10f
C3 n1a ta 1f
C4 xload_a_n2 vss 30f
C5 p2a xload_a_n2 2f
C6 p2a vss 3f
C7 sa sw 5f
C8 ta vss 4f
.ends load_pair
"""
    wires = wiring(text)
    assert wires["n1"] == pytest.approx(30e-15)
    assert wires["cin"] == pytest.approx(1e-15)
    assert wires["cpi"] == pytest.approx(2e-15)
    assert wires["t"] == pytest.approx(4e-15)
    assert wires["s"] == pytest.approx(5e-15)


def test_schematic_has_no_wiring():
    assert not any(wiring(".subckt load_pair ta\nXload_a ta load\n.ends\n").values())


def test_spice_numbers():
    assert spice_number("288p") == pytest.approx(288e-12)
    assert spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(ModelError):
        spice_number("12q")


# the model in Icarus

def grid(params, folder):
    return run_model_grid(params, folder, 1, [39e9], [(0, 0), (31, 31)])


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_runs_on_the_case(tmp_path):
    values = grid(CASE, tmp_path)
    assert values.shape == (2, 1)
    assert np.all(np.abs(values) < 1)
    assert np.all(np.abs(values) > 0.01)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        grid(tmp_path / "absent.txt", tmp_path)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
@pytest.mark.parametrize("old, new", [("coil_loss", "coil_lost"), ("\n", "\nx ")])
def test_garbled_parameter_file_fails(tmp_path, old, new):
    text = open(CASE).read()
    garbled = text.replace(old, new, 1) if old != "\n" else text.replace("\nvrf ", "\nvrf x", 1)
    assert garbled != text
    path = tmp_path / "params.txt"
    path.write_text(garbled)
    with pytest.raises(ModelError):
        grid(path, tmp_path / "run")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_short_parameter_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(open(CASE).read().rsplit("end", 1)[0])
    with pytest.raises(ModelError):
        grid(path, tmp_path / "run")


# DC power beside the parameter file

def block_lines(levels, watts, bias_watts=60e-6):
    return "\n".join([f"vrf 0.19 {bias_watts}"] + [f"dac {code} {level} {power}"
                                                   for code, (level, power) in enumerate(zip(levels, watts))])


def test_power_round_trip(tmp_path):
    levels = 1.2 * (1 / 3 + np.arange(32) / 64)
    watts = 1e-6 * (200 + np.arange(32))
    power = {"bias": 60e-6, "dac": list(watts)}
    write_power(tmp_path / POWER, list(levels), power)
    bias, read_levels, read_watts = read_power(tmp_path / "params.txt")
    assert bias == pytest.approx(60e-6)
    assert read_levels == pytest.approx(levels)
    assert read_watts[11] == pytest.approx(211e-6)


def test_block_results_carry_dac_power():
    levels = 1.2 * (1 / 3 + np.arange(32) / 64)
    with pytest.raises(ModelError, match="wrong width"):
        read_block_results(block_lines(levels, [1e-4] * 32).replace("dac 5 ", "dac 5 0.5 ", 1), [])


@pytest.mark.parametrize("old, new", [("dac 11 ", "dac 12 "), ("bias ", "biased "), ("2.11", "2.1x")])
def test_garbled_power_file_fails(tmp_path, old, new):
    levels = 1.2 * (1 / 3 + np.arange(32) / 64)
    write_power(tmp_path / POWER, list(levels), {"bias": 60e-6, "dac": list(1e-6 * (200 + np.arange(32)))})
    path = tmp_path / POWER
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ModelError):
        read_power(tmp_path / "params.txt")


def test_missing_power_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_power(tmp_path / "params.txt")
