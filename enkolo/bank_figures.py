"""Figures of the 64-column bank's benches that ngspice can't combine itself.

Run from the project root after a deck, as signoff's post script:
python3 -m enkolo.bank_figures kick. It reads the run folder given by
SIGNOFF_DIR (or the current folder) and prints 'name = value' lines.
"""

import re
import sys
from pathlib import Path

import numpy as np

from .bank_netlist import COLUMNS, FINAL_AT, LINES, MIDDLE, READ_AT, RESET_FALLS, RETURN, STEP_AT, TAPS
from .spice import BenchError, read_table, run_post

FULL_SCALE = 0.6     # V at the output
STEP_TOLERANCE = 0.1  # of full scale, for a step to count as stepping or dark
DARK_COLUMN = re.compile(r"^\s*dark_column\s*=\s*(\S+)\s*$")


# WAVEFORMS

def value_at(time, values, at):
    """The waveform's value at one time, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or not time[0] <= at <= time[-1]:
        raise BenchError(f"{at:g} s is outside the run")
    return float(np.interp(at, time, values))


def peak_excursion(time, values, start, stop, reference):
    """The largest departure from the value at reference over start to stop, with its sign."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if stop <= start:
        raise BenchError("the window ends before it starts")
    level = value_at(time, values, reference)
    inside = (time > start) & (time < stop)
    window = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    departures = window - level
    return float(departures[np.argmax(np.abs(departures))])


def worst(errors):
    """The column and error of largest magnitude from a dict of column to error, lowest column on a tie."""
    if not errors:
        raise BenchError("no column to judge")
    column = max(sorted(errors), key=lambda k: abs(errors[k]))
    return column, errors[column]


def spread(values):
    return float(max(values) - min(values))


def relative_spread_pct(values):
    """Spread over the mean, in percent, of values that must all be positive."""
    values = [float(value) for value in values]
    if not values or min(values) <= 0:
        raise BenchError("a current is missing, zero or of the wrong sign")
    return spread(values) / float(np.mean(values)) * 100


# THE KICK

def read_dark_columns(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = DARK_COLUMN.match(line)
        if not match:
            continue
        try:
            column = int(match.group(1))
        except ValueError:
            raise BenchError(f"{path}: dark column is not a number: {match.group(1)!r}") from None
        if not 0 <= column < COLUMNS or column in found:
            raise BenchError(f"{path}: dark column {column} is out of range or named twice")
        found.append(column)
    if not found:
        raise BenchError(f"{path}: no dark column printed")
    return found


def vector(vectors, node):
    name = f"v({node})"
    if name not in vectors:
        raise BenchError(f"{name} was not written")
    return vectors[name]


def column_errors(time, vectors, darks):
    """Each column's error at the read against its own final value, after checking its step."""
    errors = {}
    for k in range(COLUMNS):
        out = vector(vectors, f"out{k}")
        before = value_at(time, out, RESET_FALLS)
        final = value_at(time, out, FINAL_AT)
        step = final - before
        expected = 0.0 if k in darks else FULL_SCALE
        if abs(step - expected) > STEP_TOLERANCE * FULL_SCALE:
            raise BenchError(f"out{k} moved {step:.4f} V, not {expected:g} V, so it has no settling figure")
        errors[k] = value_at(time, out, READ_AT) - final
    return errors


def line_excursions(time, vectors, start):
    """Peak excursion of each shared line from start on, the largest over its taps, in V."""
    nodes = {"vdd_centre": [f"xbank.vdd_{MIDDLE}"], "vss_centre": [f"xbank.vss_{MIDDLE}"]}
    nodes.update({name: [f"xbank.{name}_{k}" for k in TAPS] for name in (*LINES, RETURN)})
    excursions = {}
    for name, taps in nodes.items():
        # rst_in makes its own edge when rst falls, so it is judged from the pixel step on
        # against its settled level
        if name == "rst_in":
            window, reference = max(start, STEP_AT), FINAL_AT
        else:
            window, reference = start, start
        peaks = [peak_excursion(time, vector(vectors, tap), window, FINAL_AT, reference) for tap in taps]
        excursions[name] = max(peaks, key=abs)
    return excursions


def kick(folder):
    darks = read_dark_columns(folder / "run.log")
    time, vectors = read_table(folder / "bank_kick.txt")
    errors = column_errors(time, vectors, darks)

    stepping = {k: error for k, error in errors.items() if k not in darks}
    dark = {k: errors[k] for k in darks}
    stepping_column, stepping_error = worst(stepping)
    dark_column, dark_error = worst(dark)
    print(f"stepping_error_mv = {abs(stepping_error) * 1e3:.4f}")
    print(f"stepping_worst_column = {stepping_column}")
    print(f"dark_error_mv = {abs(dark_error) * 1e3:.4f}")
    print(f"dark_worst_column = {dark_column}")
    for k in darks:
        print(f"dark_{k}_error_mv = {dark[k] * 1e3:.4f}")
    for k in TAPS:
        print(f"column_{k}_error_mv = {errors[k] * 1e3:.4f}")

    # from just before rst falls, and from the pixel step on
    for name, excursion in line_excursions(time, vectors, RESET_FALLS - 1e-9).items():
        print(f"{name}_excursion_mv = {excursion * 1e3:.4f}")
    for name, excursion in line_excursions(time, vectors, STEP_AT).items():
        print(f"{name}_step_kick_mv = {excursion * 1e3:.4f}")


COMMANDS = {"kick": kick}


def main(argv=None):
    return run_post(COMMANDS, "enkolo.bank_figures", argv)


if __name__ == "__main__":
    sys.exit(main())
