"""Readers for what the benches write: ngspice wrdata tables and name = value lines."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    """A bench output that is missing, garbled or incomplete."""


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of vectors; a vector named twice in a row is
    complex (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")

    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return data[:, 0], vectors


def read_figures(path, names):
    """Take the last value printed as 'name = number' for each of names from a log."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"{path}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path}: not printed: {', '.join(missing)}")
    return found


def run_ngspice(folder, name, deck):
    """Write deck as folder/name.spice, run it in batch and return its log text.

    Any error line or a non-zero exit fails, so a broken run never yields figures.
    """
    folder = Path(folder)
    (folder / f"{name}.spice").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*error\b", log, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed; see {name}.log")
    return log


def signoff_environment(*parameters):
    """Run folder, header, netlist and the named corner parameters of a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        values = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in parameters}
    except KeyError as error:
        raise BenchError(f"signoff's environment is incomplete ({error})") from None
    return folder, header, netlist, values


def run_post(commands, prog, argv=None):
    """Run one post script's command on the run folder that signoff names; 2 on bad use, 1 on a BenchError."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in commands:
        print(f"usage: python3 -m {prog} {'|'.join(commands)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        commands[argv[0]](folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0

