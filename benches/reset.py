#!/usr/bin/env python3
"""Reset test of beam_state in Icarus: no output bit may stay unknown."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import icarus  # noqa: E402

BENCH = ROOT / "benches" / "reset_test.sv"
REGISTER = ROOT / "rtl" / "beam_state.sv"
FIGURES = ("unknown_bits", "outputs_checked")


def run(options):
    folder = icarus.run_folder(options.out)
    icarus.require_files(BENCH, REGISTER)
    text = icarus.simulate("reset_test", "reset_test", [BENCH, REGISTER], folder)
    icarus.report(text, "reset", FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder of a hand run (default: SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    try:
        run(options)
    except icarus.BenchError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
