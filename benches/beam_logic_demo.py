#!/usr/bin/env python3
"""Digital half of the channel bench alone in ngspice, checked at every strobe."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import beam_digital  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
LOAD_FARADS = 10e-15
CHECK_DELAY = 20e-9


def demo_table():
    # every output bit is high in some entries and low in others
    address = np.arange(beam_digital.ENTRIES)
    return np.stack([(7 * address + 3) % 32, (31 - 5 * address) % 32], axis=1)


def build_deck(half, vdd, data_file):
    loads = "\n".join(f"Cload_{node} {node} vss {LOAD_FARADS:g}" for node in beam_digital.OUTPUTS)
    nodes = " ".join(beam_digital.OUTPUTS)
    return f"""* beam_state digital half with buffered outputs
.lib {MODELS} mos_tt
.temp 27
.option method=gear reltol=1e-4

Vvdd vdd 0 {vdd:g}
Vvss vss 0 0

{half.text}
* DAC input stand-ins, 10 fF for one driver gate and its wire
{loads}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {nodes}
tran 1n {half.stop_time * 1e9:.3f}n
wrdata {data_file} {nodes}
rusage
.endc
.end
"""


def check_states(data, half, vdd):
    names = data.dtype.names
    time = data[names[0]]
    applied = 0
    rows = []
    for index, (strobe, (code_a, code_b, band)) in enumerate(zip(half.strobe_times, half.expected)):
        wanted = beam_digital.output_bits(code_a, code_b, band)
        wrong = []
        for node, bit in wanted.items():
            volts = np.interp(strobe + CHECK_DELAY, time, data[node])
            good = volts > 0.9 * vdd if bit else volts < 0.1 * vdd
            if not good:
                wrong.append(f"{node}={volts:.3f}V")
        applied += not wrong
        verdict = "ok" if not wrong else "wrong " + " ".join(wrong)
        rows.append(f"entry {index:2d} band {band} state {index % 16:2d} code_a {code_a:2d} code_b {code_b:2d} {verdict}")
    return rows, applied


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vvp", default=str(beam_digital.DEFAULT_VVP))
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--out", default=str(ROOT / "build" / "logic"))
    arguments = parser.parse_args()

    out = Path(arguments.out)
    vvp = Path(arguments.vvp)
    if not vvp.is_file():
        sys.exit(f"missing {vvp}, build it with iverilog first")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    out.mkdir(parents=True, exist_ok=True)

    half = beam_digital.sweep_sequence(demo_table(), vvp=vvp, vdd=arguments.vdd)
    deck = out / "beam_logic_demo.sp"
    data_file = out / "beam_logic_demo.txt"
    log = out / "beam_logic_demo.log"
    data_file.unlink(missing_ok=True)
    deck.write_text(build_deck(half, arguments.vdd, data_file.name))
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", out / ".spiceinit")

    # ngspice runs in the build folder so that it reads the kit's .spiceinit
    environment = dict(os.environ, PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=out, env=environment,
                         stdout=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if run.returncode != 0 or not data_file.is_file():
        sys.exit(f"ngspice failed (exit {run.returncode}), see {log}")

    data = np.genfromtxt(data_file, names=True)
    missing = [node for node in beam_digital.OUTPUTS if node not in data.dtype.names]
    if missing or data.size < 2:
        sys.exit(f"{data_file} lacks {' '.join(missing) or 'data'}")

    rows, applied = check_states(data, half, arguments.vdd)
    print("\n".join(rows))
    print(f"ngspice_cpu_s = {cpu:.1f}")
    print(f"states_applied = {applied}")
    return 0 if applied == beam_digital.ENTRIES else 1


if __name__ == "__main__":
    sys.exit(main())
