#!/usr/bin/env python3
"""Self-checking logic bench: beam_state around the real-number model, in Icarus."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import icarus  # noqa: E402
from rfmeas.channel import signoff_inputs  # noqa: E402
from rfmeas.lut import make_lut  # noqa: E402

BENCH = ROOT / "benches" / "logic_bench.sv"
REGISTER = ROOT / "rtl" / "beam_state.sv"
MODEL = ROOT / "model" / "rtps_model.sv"
FIGURES = ("failures", "entries_checked")


def run(options):
    folder = icarus.run_folder(options.out)

    # Under the sign-off command the table is searched here, on the model at the run's corner.
    if options.load is None:
        header_text, cells, _ = signoff_inputs()
        make_lut(header_text, cells, folder / "lut", "Rigduo state table of the sign-off run, searched on the model")
        options.load, options.table, options.params = (folder / "lut" / name for name in
                                                       ("load.txt", "table.txt", "params.txt"))
    load, table, params, model = (Path(path).resolve() for path in
                                  (options.load, options.table, options.params, options.model))
    icarus.require_files(BENCH, REGISTER, model, load, table, params)

    text = icarus.simulate(
        "logic_bench", "logic_bench", [BENCH, REGISTER, model], folder,
        defines={"MODEL_PARAMS": f'"{params}"'},
        plusargs=[f"+load={load}", f"+table={table}"],
    )
    icarus.report(text, "logic", FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--load", help="load file, 32 frames of 15 bits (default: searched here under the sign-off command)")
    parser.add_argument("--table", help="readable table of the 32 entries")
    parser.add_argument("--params", help="parameter file of the model")
    parser.add_argument("--model", default=MODEL, help="SystemVerilog source of rtps_model")
    parser.add_argument("--out", help="run folder of a hand run (default: SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    try:
        run(options)
    except icarus.BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
