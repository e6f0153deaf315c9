"""Batch ngspice runs for every bench, judged by one list of log faults."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# Any log line that matches fails the run. The bare words (error, failed, not found, singular)
# match anywhere in a line, so a deck must not echo them in its own output.
ERROR_LINE = re.compile(
    r"error|^\s*fatal\b|failed|not found|singular|timestep too small|simulation\(s\) aborted|"
    r"no such vector|unable to open|could not find|undefined parameter|unable to find definition|"
    r"can't evaluate|is not available",
    re.IGNORECASE | re.MULTILINE,
)


class NgspiceError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


def run_ngspice(deck, log=None, timeout=None):
    """Run a deck with ngspice -b in its own folder and return the log text.

    The log (stdout and stderr) is kept beside the deck, or at log if given. A run that exits
    non-zero, times out, leaves no log or prints any line of ERROR_LINE raises NgspiceError.
    """
    deck = Path(deck).resolve()
    log = Path(log).resolve() if log else deck.with_suffix(".log")
    if not deck.is_file():
        raise NgspiceError(f"no deck {deck}")
    log.unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    try:
        with log.open("w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                  timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice {deck.name} timed out after {timeout:g} s, see {log}") from None
    except OSError as error:
        raise NgspiceError(f"ngspice {deck.name} did not run: {error}") from None

    # log checks
    if not log.is_file():
        raise NgspiceError(f"ngspice {deck.name} left no log {log}")
    text = log.read_text(errors="replace")
    faults = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0:
        faults.insert(0, f"exit {done.returncode}")
    if faults:
        raise NgspiceError(f"ngspice {deck.name} failed ({'; '.join(faults[:4])}), see {log}")
    return text


def main():
    parser = argparse.ArgumentParser(description="Run one deck with ngspice -b and check its log.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--log", type=Path, help="log file (default: beside the deck)")
    arguments = parser.parse_args()
    try:
        run_ngspice(arguments.deck, arguments.log)
    except NgspiceError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
