import numpy as np
import pytest

from rfmeas.bias import BiasError, break_loop, folder_margin, loop_gain, margin, read_complex, startup_time, worst

# a flat extraction's sink, drawn as fingers in both orientations
EXTRACTED = """.subckt load_pair ta n1a vrf vref vss
X1 vrf xbias_x vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u
X5 xbias_x xbias_vm vrf vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.25u
X84 vss xbias_x vrf vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.45u
X86 xbias_vm vss cap_cmim l=19.91u w=27.35u
X95 vss xbias_x vrf vss sg13_hv_nmos ad=0.95p pd=5.38u
+ as=0.95p ps=5.38u w=5u l=0.45u
.ends
"""


def settling(time, tau, final=0.2, start=0.0):
    return final + (start - final) * np.exp(-time / tau)


# start-up

def test_startup_counts_from_the_ramp_end():
    # vrf follows the ramp to 1 us, then closes on 0.2 V with tau = 0.5 us from 0.15 V; it
    # enters the 1 mV band at 1 us + 0.5 us x ln(50)
    time = np.linspace(0, 9e-6, 90001)
    vrf = np.where(time < 1e-6, 0.15 * time / 1e-6, settling(time - 1e-6, 0.5e-6, start=0.15))
    settled = startup_time(time, vrf, 0.2, 1e-6)
    assert settled == pytest.approx(0.5e-6 * np.log(50), rel=2e-3)


def test_startup_rejects_a_ramp_that_does_not_settle():
    time = np.linspace(0, 9e-6, 9001)
    vrf = settling(time, 4e-6)
    with pytest.raises(BiasError, match="ends"):
        startup_time(time, vrf, 0.2, 1e-6)


def test_startup_rejects_settling_just_before_the_end():
    # inside the band only in the last 0.3 us of the run
    time = np.linspace(0, 9e-6, 9001)
    vrf = settling(time, 8.7e-6 / np.log(200))
    with pytest.raises(BiasError, match="before the run ends"):
        startup_time(time, vrf, 0.2, 1e-6)


def test_startup_rings_from_above():
    # an overshoot that leaves the band again counts until its last exit
    time = np.linspace(0, 9e-6, 90001)
    after = np.clip(time - 1e-6, 0, None)
    vrf = 0.2 + 0.02 * np.exp(-after / 0.3e-6) * np.cos(2 * np.pi * after / 0.4e-6)
    settled = startup_time(time, vrf, 0.2, 1e-6)
    outside = time[np.abs(vrf - 0.2) > 1e-3]
    assert settled == pytest.approx(outside[-1] - 1e-6, abs=2e-9)
    assert 0.5e-6 < settled < 1.0e-6


@pytest.mark.parametrize("time, vrf", [
    (np.array([0.0]), np.array([0.2])),
    (np.linspace(0, 1e-6, 5), np.full(5, 0.2)),
    (np.linspace(0, 9e-6, 5), np.array([0, 0.1, np.nan, 0.2, 0.2])),
    (np.linspace(0, 9e-6, 5), np.full(4, 0.2)),
])
def test_startup_rejects_a_garbled_waveform(time, vrf):
    with pytest.raises(BiasError):
        startup_time(time, vrf, 0.2, 1e-6)


# worst of several loops

RESULTS = [
    {"label": "code 16", "phase_margin_deg": 55.7, "loop_gain_db": 22.2, "sink_margin_mv": 78.3},
    {"label": "entry 21", "phase_margin_deg": 51.0, "loop_gain_db": 23.0, "sink_margin_mv": 70.1},
    {"label": "entry 29", "phase_margin_deg": 58.2, "loop_gain_db": 20.9, "sink_margin_mv": 81.0},
]


@pytest.mark.parametrize("order", [RESULTS, RESULTS[::-1]])
def test_worst_takes_each_figure_apart(order):
    assert worst(order) == {"phase_margin_deg": 51.0, "loop_gain_db": 20.9, "sink_margin_mv": 70.1}


def test_worst_fails_without_a_margin():
    results = [dict(RESULTS[0]), dict(RESULTS[1], phase_margin_deg=None)]
    with pytest.raises(BiasError, match="entry 21 has no phase_margin_deg"):
        worst(results)
    with pytest.raises(BiasError):
        worst([])


# loop gain

def test_margin_of_a_known_loop():
    # two poles at 1 MHz and 100 MHz and a DC gain of 100: unity near 79 MHz, margin near 52 degrees
    frequency = np.logspace(3, 11, 161)
    loop = -100 / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 1e8))
    gain, unity, phase_margin = margin(frequency, -loop)
    assert gain == pytest.approx(40, abs=1e-3)

    # |T| = 1 solved on a fine grid
    fine = np.logspace(7, 9, 200001)
    exact = fine[np.argmin(np.abs(np.abs(100 / ((1 + 1j * fine / 1e6) * (1 + 1j * fine / 1e8))) - 1))]
    assert unity == pytest.approx(exact, rel=0.01)
    expected = 180 - np.degrees(np.arctan(exact / 1e6) + np.arctan(exact / 1e8))
    assert phase_margin == pytest.approx(expected, abs=0.5)


def test_middlebrook_at_a_gate():
    # A MOS gate draws no current, so the current injection returns whole and the voltage
    # injection alone gives T, with v(x_loop) = 1 / (1 + T).
    loop = np.array([10 + 0j, 3 - 2j])
    gate_voltage = 1 / (1 + loop)
    current = np.full(2, 1 - 1e-9)
    assert np.allclose(loop_gain(gate_voltage, current), loop, rtol=1e-6)


def test_margin_of_a_loop_below_one():
    frequency = np.logspace(3, 9, 61)
    gain, unity, phase_margin = margin(frequency, 0.1 / (1 + 1j * frequency / 1e6))
    assert gain == pytest.approx(-20, abs=1e-3)
    assert unity is None and phase_margin is None


def test_read_complex_rejects_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("frequency v(x)\n1e3 0.5 0.1\n1e4 0.4 0.2\n")
    frequency, value = read_complex(good)
    assert list(frequency) == [1e3, 1e4] and value[1] == 0.4 + 0.2j
    for text in ("frequency v(x)\n1e3 0.5\n1e4 0.4\n", "frequency v(x)\n1e3 0.5 nan\n1e4 0.4 0.1\n",
                 "frequency v(x)\n1e3 0.5 zero\n", "frequency v(x)\n1e3 0.5 0.1\n"):
        (tmp_path / "bad.txt").write_text(text)
        with pytest.raises(BiasError):
            read_complex(tmp_path / "bad.txt")
    with pytest.raises(BiasError):
        folder_margin(tmp_path / "missing")


# loop break

def test_break_loop_moves_every_sink_finger():
    text = break_loop(EXTRACTED, "load_pair")
    sinks = [line.split() for line in text.splitlines() if "sg13_hv_nmos" in line]
    assert all(words[1:5] == ["vrf", "x_loop", "vss", "vss"] for words in sinks)
    assert sum(int(word[2:]) for words in sinks for word in words if word.startswith("m=")) == 3
    assert sinks[0][0] == "Xsink"
    # the turned finger keeps its larger area on vss
    assert any("ad=1.7p" in words and "pd=10.68u" in words for words in sinks)
    assert "Vloop x_loop xbias_x dc 0 ac {loop_voltage}" in text
    assert "Iloop 0 x_loop dc 0 ac {loop_current}" in text
    assert "X5 xbias_x xbias_vm vrf vss sg13_lv_nmos" in text


def test_break_loop_needs_one_sink():
    with pytest.raises(BiasError, match="no sg13_hv_nmos"):
        break_loop(EXTRACTED.replace("sg13_hv_nmos", "sg13_lv_nmos"), "load_pair")
    split = EXTRACTED.replace("X84 vss xbias_x", "X84 vss xbias_y")
    with pytest.raises(BiasError, match="not one device"):
        break_loop(split, "load_pair")
    with pytest.raises(BiasError, match="no loop"):
        break_loop(EXTRACTED.replace(" xbias_x vss vss", " vrf vss vss").replace("vss xbias_x vrf", "vss vrf vrf"),
                   "load_pair")
    with pytest.raises(BiasError, match="no subcircuit"):
        break_loop(EXTRACTED, "rf_bias")
