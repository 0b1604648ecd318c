"""Writes the curves of doc/datasheet.rst (doc/ds_*.png) from the signoff sim runs of make datasheet.

Run as python3 doc/plot_datasheet.py --runs build/datasheet --tracking build/tracking/tracking.csv.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from enkolo import loop, post  # noqa: E402
from enkolo.spice import BenchError, read_figures, read_table  # noqa: E402

DOC = ROOT / "doc"
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
SIZE = (6.0, 4.0)  # inches at 100 dpi
DPI = 100

LOOP_STATES = {"amplify_090": "amplify, 0.9 V out", "reset": "reset"}
NOISE_PARTS = {
    "frozen": "frozen at\nreset's end",
    "amplify": "amplify",
    "slow": "below f_dt",
    "adc": "ADC kT/C",
    "total": "total",
    "upper": "upper end\n(bound)",
}
READING_DELAY = 5e-6  # after the supply crosses 1.08 V
AMPLIFY = 1e-6  # start of amplify in the model bench
STEP_WINDOW = 400e-9
WAVEFORM_HEADER = ["time", "model", "transistor", "model_n1", "transistor_n1"]

LEVELS = (0.3, 0.6, 0.9)  # V out, where the model prints its open-loop gain
TRACKING_HEADER = ["corner", "tracking", "crossover_mhz", "phase_margin_deg", "zero_ratio", "pole_ratio"]
TRACKING_CORNERS = ("tt", "slow", "fast", "slow_hot", "fast_cold", "fast_hot_low",
                    "slow_fast_passives", "fast_slow_passives")


# RUN FOLDERS

def run_folder(runs, bench, corner):
    """The one corner folder of the run that make datasheet keeps in runs/bench.corner."""
    spec = Path(runs) / f"{bench}.{corner}" / "spec" / bench
    found = [path for path in spec.glob(f"{corner}*")
             if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_"))]
    if len(found) != 1:
        what = "no" if not found else "more than one"
        raise BenchError(f"{spec}: {what} run folder for {corner}")
    return found[0]


# LINEARITY

def static_deviation(gains_db, beta, ratio, points=601):
    """Output levels and the output's static deviation from the line through the end levels, in V.

    gains_db maps output level (V) to the OTA's open-loop DC gain (dB) there, at
    every level of LEVELS. The incremental closed-loop gain at V is
    ratio * L / (1 + L) with L = beta * A(V), and A is interpolated in dB
    between the levels. The input that gives output V is the integral of the
    inverse gain from the lowest level.
    """
    missing = [level for level in LEVELS if not any(math.isclose(level, given) for given in gains_db)]
    if missing:
        raise BenchError(f"open-loop gain missing at {', '.join(f'{level:.1f} V' for level in missing)}")
    if len(gains_db) != len(LEVELS):
        raise BenchError(f"open-loop gain given at {len(gains_db)} levels, not {len(LEVELS)}")
    if not (beta > 0 and ratio > 0):
        raise BenchError("beta and the capacitor ratio must be positive")
    levels = np.array(sorted(gains_db))
    decibels = np.array([gains_db[level] for level in levels], dtype=float)
    if not np.all(np.isfinite(decibels)):
        raise BenchError("an open-loop gain is not finite")

    outputs = np.linspace(levels[0], levels[-1], points)
    loop_gain = beta * 10 ** (np.interp(outputs, levels, decibels) / 20)
    inverse = (1 + loop_gain) / (ratio * loop_gain)
    inputs = np.concatenate([[0.0], np.cumsum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(outputs))])
    line = outputs[0] + (outputs[-1] - outputs[0]) * inputs / inputs[-1]
    return outputs, outputs - line


# TRACKING TABLE

def read_tracking(path):
    """Rows of the tracking table as {(corner, tracking): figures}, and the corners in file order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    rows = [row for row in rows if any(cell.strip() for cell in row)]
    if not rows or [cell.strip() for cell in rows[0]] != TRACKING_HEADER:
        raise BenchError(f"{path}: header is not {','.join(TRACKING_HEADER)}")

    table = {}
    corners = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(TRACKING_HEADER):
            raise BenchError(f"{path}: line {number} has {len(row)} fields")
        corner, tracking = row[0].strip(), row[1].strip()
        if tracking not in ("on", "off"):
            raise BenchError(f"{path}: line {number}: tracking is {tracking!r}, not on or off")
        if (corner, tracking) in table:
            raise BenchError(f"{path}: line {number}: {corner} {tracking} given twice")
        try:
            values = [float(cell) for cell in row[2:]]
        except ValueError:
            raise BenchError(f"{path}: line {number} has a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}: line {number} has a value that is not finite")
        table[corner, tracking] = dict(zip(TRACKING_HEADER[2:], values))
        if corner not in corners:
            corners.append(corner)

    for corner in TRACKING_CORNERS:
        for tracking in ("on", "off"):
            if (corner, tracking) not in table:
                raise BenchError(f"{path}: no row for {corner} with tracking {tracking}")
    for corner in corners:
        if (corner, "on") not in table or (corner, "off") not in table:
            raise BenchError(f"{path}: {corner} lacks a row with tracking on or off")
    return table, corners


# READERS

def read_loop(runs):
    curves = {}
    for corner in CORNERS:
        folder = run_folder(runs, "loop", corner)
        for state in LOOP_STATES:
            try:
                frequency, gain = post.loop_gain(folder, state)
            except BenchError as error:
                raise BenchError(f"{folder}: {error}") from None
            margin, crossover = loop.phase_margin(frequency, gain)
            curves[corner, state] = (frequency, gain, margin, crossover)
    return curves


def read_noise(runs):
    return {corner: post.noise_parts(run_folder(runs, "noise", corner)) for corner in CORNERS}


def read_startup(runs):
    waves = {}
    for corner in CORNERS:
        folder = run_folder(runs, "startup", corner)
        time, vectors = read_table(folder / "startup_wave.txt")
        missing = [name for name in ("v(vdd)", "tail", "vtrack") if name not in vectors]
        if missing:
            raise BenchError(f"{folder}: startup_wave.txt lacks {', '.join(missing)}")
        supply = vectors["v(vdd)"]
        if not np.any(supply >= 1.08):
            raise BenchError(f"{folder}: the supply never reaches 1.08 V")
        crossing = time[np.argmax(supply >= 1.08)]
        if time[-1] < crossing + READING_DELAY:
            raise BenchError(f"{folder}: startup_wave.txt ends before the reading time")
        waves[corner] = (time, supply, vectors["tail"], vectors["vtrack"], crossing + READING_DELAY)
    return waves


def read_step(runs):
    waves = {}
    for corner in CORNERS:
        path = run_folder(runs, "model", corner) / "model_waveform.txt"
        if not path.is_file():
            raise BenchError(f"{path}: missing")
        with path.open() as handle:
            header = handle.readline().lstrip("#").split()
        if header != WAVEFORM_HEADER:
            raise BenchError(f"{path}: header is not '# {' '.join(WAVEFORM_HEADER)}'")
        try:
            data = np.loadtxt(path, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: unparsed row ({error})") from None
        if data.shape[1] != len(WAVEFORM_HEADER) or not np.all(np.isfinite(data)):
            raise BenchError(f"{path}: rows do not match the header")
        time = data[:, 0] - AMPLIFY
        window = (time >= 0) & (time <= STEP_WINDOW)
        if np.count_nonzero(window) < 10 or time[-1] < STEP_WINDOW:
            raise BenchError(f"{path}: does not cover {STEP_WINDOW * 1e9:.0f} ns of amplify")
        waves[corner] = (time[window], data[window, 1], data[window, 2])
    return waves


def read_linearity(runs):
    curves = {}
    names = ["open_loop_gain_030_db", "open_loop_gain_060_db", "open_loop_gain_090_db",
             "cs_ff", "cf_ff", "cin_ff"]
    for corner in CORNERS:
        values = read_figures(run_folder(runs, "model", corner) / "command.log", names)
        gains_db = {level: values[f"open_loop_gain_{round(level * 100):03d}_db"] for level in LEVELS}
        beta = values["cf_ff"] / (values["cf_ff"] + values["cs_ff"] + values["cin_ff"])
        ratio = values["cs_ff"] / values["cf_ff"]
        curves[corner] = static_deviation(gains_db, beta, ratio)
    return curves


# PLOTS

def new_figure(rows=1, **options):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


def plot_loop_gain(curves):
    figure, (magnitude, phase) = new_figure(2, sharex=True)
    for (corner, state), (frequency, gain, margin, crossover) in curves.items():
        style = "-" if state.startswith("amplify") else "--"
        angle = np.unwrap(np.angle(gain))
        angle -= 2 * np.pi * np.round(angle[0] / (2 * np.pi))
        label = f"{corner}, {LOOP_STATES[state]}: {margin:.1f} deg at {crossover / 1e6:.1f} MHz"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=COLOURS[corner], label=label)
        phase.semilogx(frequency, np.degrees(angle), style, color=COLOURS[corner])
    magnitude.axhline(0, color="grey", linewidth=0.5)
    phase.axhline(-180, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=6, loc="lower left")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, "ds_loop_gain.png")


def plot_noise(parts):
    figure, axes = new_figure()
    names = list(NOISE_PARTS)
    positions = np.arange(len(names))
    width = 0.8 / len(CORNERS)
    for k, corner in enumerate(CORNERS):
        heights = [abs(parts[corner][name]) * 1e6 for name in names]
        axes.bar(positions + (k - 1) * width, heights, width, color=COLOURS[corner],
                 label=f"{corner}, {parts[corner]['temp_c']:.0f} C")
    axes.axhline(300, color="grey", linestyle=":", linewidth=1, label="limit, 300 uV")
    axes.set_xticks(positions)
    axes.set_xticklabels([NOISE_PARTS[name] for name in names], fontsize=7)
    axes.set_ylabel("input-referred noise (uV rms)")
    axes.legend(fontsize=7)
    axes.grid(True, axis="y", linewidth=0.3)
    save(figure, "ds_noise.png")


def plot_startup(waves):
    figure, (supply_axes, tail_axes) = new_figure(2, sharex=True, height_ratios=(1, 2))
    for corner, (time, supply, tail, vtrack, reading) in waves.items():
        supply_axes.plot(time * 1e6, supply, color=COLOURS[corner], label=corner)
        tail_axes.plot(time * 1e6, tail * 1e6, color=COLOURS[corner], label=corner)
        tail_axes.plot(reading * 1e6, np.interp(reading, time, tail) * 1e6, "o", color=COLOURS[corner],
                       markersize=4, label="reading, 5 us after 1.08 V" if corner == CORNERS[-1] else None)
    supply_axes.axhline(1.08, color="grey", linestyle=":", linewidth=1)
    supply_axes.set_ylabel("vdd (V)")
    tail_axes.set_ylabel("tail current (uA)")
    tail_axes.set_xlabel("time from the start of the ramp (us)")
    tail_axes.set_xlim(0, 8)
    tail_axes.legend(fontsize=7, loc="upper right")
    for axes in (supply_axes, tail_axes):
        axes.grid(True, linewidth=0.3)
    save(figure, "ds_startup.png")


def plot_step(waves):
    figure, (output_axes, difference_axes) = new_figure(2, sharex=True, height_ratios=(3, 2))
    for corner, (time, model, transistor) in waves.items():
        output_axes.plot(time * 1e9, transistor, color=COLOURS[corner], label=f"{corner}, transistors")
        output_axes.plot(time * 1e9, model, "--", color=COLOURS[corner], label=f"{corner}, model")
        difference_axes.plot(time * 1e9, (model - transistor) * 1e3, color=COLOURS[corner])
    output_axes.set_ylabel("out (V)")
    output_axes.legend(fontsize=6, ncol=3, loc="lower right")
    difference_axes.set_yscale("symlog", linthresh=0.1)
    ticks = [-100, -1, 0, 1, 100]
    difference_axes.set_yticks(ticks, [str(tick) for tick in ticks], fontsize=8)
    difference_axes.minorticks_off()
    difference_axes.set_ylabel("model - transistors\n(mV)", fontsize=8)
    difference_axes.set_xlabel("time after amplify begins (ns)")
    difference_axes.set_xlim(0, STEP_WINDOW * 1e9)
    for axes in (output_axes, difference_axes):
        axes.grid(True, linewidth=0.3)
    save(figure, "ds_step.png")


def plot_tracking(tracking):
    table, corners = tracking
    figure, (ratio_axes, margin_axes) = new_figure(2, sharex=True)
    positions = np.arange(len(corners))
    for state, style in (("on", "-o"), ("off", "--s")):
        zero = [table[corner, state]["zero_ratio"] for corner in corners]
        pole = [table[corner, state]["pole_ratio"] for corner in corners]
        margin = [table[corner, state]["phase_margin_deg"] for corner in corners]
        ratio_axes.plot(positions, zero, style, color="tab:green", markersize=4, label=f"z / fc, tracking {state}")
        ratio_axes.plot(positions, pole, style, color="tab:purple", markersize=4, label=f"p2 / fc, tracking {state}")
        margin_axes.plot(positions, margin, style, color="black", markersize=4, label=f"tracking {state}")
    margin_axes.axhline(60, color="grey", linestyle=":", linewidth=1)
    ratio_axes.set_ylim(0, 1.5 * max(ratio_axes.get_ylim()[1], 1))
    ratio_axes.set_ylabel("ratio to crossover")
    margin_axes.set_ylabel("phase margin (deg)")
    margin_axes.set_xticks(positions)
    margin_axes.set_xticklabels(corners, rotation=25, ha="right", fontsize=7)
    ratio_axes.legend(fontsize=6, ncol=2, loc="upper center")
    margin_axes.legend(fontsize=6)
    for axes in (ratio_axes, margin_axes):
        axes.grid(True, linewidth=0.3)
    save(figure, "ds_tracking.png")


def plot_linearity(curves):
    figure, axes = new_figure()
    for corner, (outputs, deviation) in curves.items():
        axes.plot(outputs, deviation * 1e3, color=COLOURS[corner], label=corner)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("output level (V)")
    axes.set_ylabel("deviation from end-point line (mV)")
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    save(figure, "ds_linearity.png")


# MAIN

PLOTS = {
    "loop_gain": (lambda options: read_loop(options.runs), plot_loop_gain),
    "noise": (lambda options: read_noise(options.runs), plot_noise),
    "startup": (lambda options: read_startup(options.runs), plot_startup),
    "step": (lambda options: read_step(options.runs), plot_step),
    "tracking": (lambda options: read_tracking(options.tracking), plot_tracking),
    "linearity": (lambda options: read_linearity(options.runs), plot_linearity),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "datasheet",
                        help="folder of the signoff sim runs, one per bench and corner")
    parser.add_argument("--tracking", type=Path, default=ROOT / "build" / "tracking" / "tracking.csv",
                        help="table of crossover, margin and ratios with tracking on and off")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), help="draw these plots alone")
    options = parser.parse_args(argv)

    # Every input is read before anything is drawn, so a bad run never leaves
    # the PNGs half from one set of runs and half from another.
    data = {}
    failed = []
    for name in options.only or PLOTS:
        try:
            data[name] = PLOTS[name][0](options)
        except (BenchError, OSError) as error:
            failed.append(f"{name}: {error}")
    if failed:
        for line in failed:
            print(f"error: {line}", file=sys.stderr)
        print("no plot drawn", file=sys.stderr)
        return 1

    for name, value in data.items():
        PLOTS[name][1](value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
