"""Icarus compile and run for the logic benches, and the figure lines they print."""

import os
import re
import subprocess
from pathlib import Path


class BenchError(Exception):
    pass


def run_folder(out):
    """The --out folder of a hand run, or the sign-off command's run folder."""
    folder = out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: give --out or run under the sign-off command (SIGNOFF_DIR)")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def require_files(*paths):
    missing = [str(path) for path in paths if not Path(path).is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")


def simulate(name, top, sources, folder, defines=None, plusargs=()):
    """Compile with iverilog and run vvp. The log keeps both, and stdout comes back."""
    executable = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    executable.unlink(missing_ok=True)

    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(executable)]
    compile_command += [f"-D{key}={value}" for key, value in (defines or {}).items()]
    compile_command += [str(source) for source in sources]
    run_command = ["vvp", "-n", str(executable), *plusargs]

    with log.open("w") as record:
        for command in (compile_command, run_command):
            record.write("$ " + " ".join(command) + "\n")
            try:
                result = subprocess.run(command, capture_output=True, text=True)
            except OSError as error:
                raise BenchError(f"cannot start {command[0]}: {error}") from error
            record.write(result.stdout + result.stderr)
            record.flush()
            if result.returncode != 0:
                raise BenchError(f"{command[0]} exited with {result.returncode}; see {log}\n"
                                 + (result.stderr or result.stdout).strip())
    return result.stdout


def read_figures(text, prefix, names):
    """Each prefix.name must be printed exactly once as 'prefix.name = count'."""
    figures = {}
    for name in names:
        full = f"{prefix}.{name}"
        lines = [line.strip() for line in text.splitlines() if re.match(rf"{re.escape(full)}(?![\w.])", line.strip())]
        if not lines:
            raise BenchError(f"no {full} line in the output")
        if len(lines) > 1:
            raise BenchError(f"{full} printed {len(lines)} times")
        match = re.fullmatch(rf"{re.escape(full)} = (\d+)", lines[0])
        if not match:
            raise BenchError(f"garbled line: {lines[0]!r}")
        figures[name] = int(match.group(1))
    return figures


def report(text, prefix, names):
    """Print the failed checks of a run, then its figures as 'name = count'."""
    figures = read_figures(text, prefix, names)
    for line in text.splitlines():
        if line.startswith(f"{prefix} fail"):
            print(line)
    for name in names:
        print(f"{name} = {figures[name]}")
