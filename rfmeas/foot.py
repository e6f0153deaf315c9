"""Foot of the varactor C-V step, which the table search keeps both banks off."""

from pathlib import Path

import numpy as np

from .channel import LOAD_PAIR, LOGIC_HIGH, code_bit_lines, code_sources
from .header import with_temperature
from .runner import run_ngspice

CODES = 32
# The search's own temperature and the hot end, where the foot widens with kT. With the tap
# holding the step's midpoint, the cold foot sits one LSB higher, and leaving it out too cost
# 2.4 degrees at 39 GHz at typical; the held table's cold error is the phase rows' to judge.
TEMPERATURES = (27, 85)
CARRIER = 39e9

# A code sits on the foot when its bank has left the bottom plateau (2% of the step) but not
# yet reached the 10% point, at either temperature. There the capacitance rides on
# the weak-inversion charge, which moves with kT, so a held state drifts in phase and loss.
PLATEAU_SHARE = 0.02
FOOT_SHARE = 0.10

DECK = """* C-V step of the C1 bank of load A, {temp} C
.include "{header}"
.include "{cells}"
.include "{load_pair}"
.option rshunt=1e12
Vref vref 0 {{vref}}
{code_sources}
Xdac_a a0 a1 a2 a3 a4 va vref 0 dac5
Xdac_b b0 b1 b2 b3 b4 vb vref 0 dac5
Xpair 0 n1a p2a 0 0 n1b p2b 0 va vb 0 vrf vref 0 load_pair

* 1 A into n1a, so v(n1a) reads as the impedance; Cin adds a constant that the step's share cancels
Iprobe 0 n1a dc 0 ac 1

.control
set num_threads=1
alter Vb4 dc = {high}
let capacitance = 0
let code_a = 0
while code_a < {codes}
{bits_a}
  ac lin 1 {carrier} {carrier}
  let capacitance = imag(1 / v(n1a)) / (2 * pi * {carrier})
  echo "point $&code_a $&capacitance"
  destroy all
  let code_a = code_a + 1
end
.endc
.end
"""


def read_curve(log):
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("point ")]
    if len(rows) != CODES or any(len(row) != 2 for row in rows):
        raise ValueError(f"C-V run printed {len(rows)} well-formed points, expected {CODES}")
    curve = np.array([float(row[1]) for row in rows])
    if not np.all(np.isfinite(curve)):
        raise ValueError("C-V run printed a capacitance that is not finite")
    return curve


def foot_of_curve(curve):
    """Codes between the bottom plateau and the 10% point of one rising C-V curve."""
    low, high = curve[0], curve[-1]
    if not high > low:
        raise ValueError("the C-V curve does not rise from code 0 to code 31")
    share = (curve - low) / (high - low)
    return {code for code in range(len(curve)) if PLATEAU_SHARE < share[code] < FOOT_SHARE}


def foot_codes(header_path, cells_path, folder):
    """DAC codes on the foot of the step at 27 or 85 C with the header's process, res and
    cap. Both banks share the unit cell, the DAC and vrf, so the C1 bank speaks for both."""
    folder = Path(folder)
    header_text = Path(header_path).read_text()
    foot = set()
    for temp in TEMPERATURES:
        header = folder / f"foot_header_{temp}.spice"
        header.write_text(with_temperature(header_text, temp))
        deck = folder / f"foot_{temp}.sp"
        deck.write_text(DECK.format(temp=temp, header=header.resolve(), cells=Path(cells_path).resolve(),
                                    load_pair=LOAD_PAIR,
                                    code_sources=code_sources(), high=LOGIC_HIGH, codes=CODES, carrier=CARRIER,
                                    bits_a=code_bit_lines("a", "  ")))
        curve = read_curve(run_ngspice(deck))
        codes = foot_of_curve(curve)
        print(f"C-V foot at {temp} C: codes {' '.join(map(str, sorted(codes))) or 'none'}")
        foot |= codes
    return sorted(foot)
