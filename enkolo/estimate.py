"""Fixed-pattern offset, gain spread and temporal noise of a 1024-column bank."""

import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from .spice import BenchError, read_figures

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "estimate"
PICTURE = ROOT / "doc" / "estimate_offset.png"

COLUMNS = 1024
SEED = 1
CORNER = "tt"
SAMPLES = 40
FULL_SCALE = 0.6  # V at the output
TEMPERATURES = (27, 85)

# The kit's cap_cmim mismatch model scales every capacitor by 1 + (m - 1) / sqrt(W L / 1 um^2),
# with m drawn about 1 with a sigma of 0.01, so a unit's relative sigma is 0.01 um / sqrt(W L),
# 0.087% for the 11.495 x 11.495 um unit.
CMIM_MISMATCH_UM = 0.01

ASSUMPTIONS = (
    "columns are independent, with no bias gradient across the bank and no coupling through a shared bias",
    "rst and rst_b are aligned in every column, although their skew adds dark offset and is still open",
    "the offset is Gaussian with the mean and sigma of the 40 mismatch samples",
    "every column has the simulated temporal noise, because the noise run has no mismatch",
    "the finite-loop-gain factor is the model's, the same in every column",
    "a draw of 1024 columns is one realisation, not a bound",
)

Bank = namedtuple("Bank", "offsets gains noise")


# STATISTICS

def mean_and_sigma(samples):
    samples = np.asarray(samples, dtype=float)
    return float(np.mean(samples)), float(np.std(samples, ddof=1))


def spread(values):
    return float(np.max(values) - np.min(values))


def unit_sigma(width_um, length_um, coefficient=CMIM_MISMATCH_UM):
    return coefficient / math.sqrt(width_um * length_um)


def gain_sigma(sampling_units, feedback_units, sigma):
    """Relative sigma of the ratio of sampling_units to feedback_units independent units."""
    return sigma * math.sqrt(1 / sampling_units + 1 / feedback_units)


def draw_offsets(rng, columns, mean, sigma):
    return rng.normal(mean, sigma, columns)


def draw_gains(rng, columns, nominal_gain, sigma, sampling_units=4, feedback_units=1):
    """Gain of each column as its drawn capacitor ratio times the nominal loop-gain factor."""
    sampling = 1 + sigma * rng.standard_normal((columns, sampling_units))
    feedback = 1 + sigma * rng.standard_normal((columns, feedback_units))
    ideal = sampling_units / feedback_units
    loop_factor = nominal_gain / ideal
    return sampling.sum(axis=1) / feedback.sum(axis=1) * loop_factor


def draw_bank(rng, columns, offset_mean, offset_sigma, nominal_gain, sigma, noise,
              sampling_units=4, feedback_units=1):
    """Offset, gain and temporal noise of every column. noise maps each temperature to its rms."""
    offsets = draw_offsets(rng, columns, offset_mean, offset_sigma)
    gains = draw_gains(rng, columns, nominal_gain, sigma, sampling_units, feedback_units)
    column_noise = {temperature: np.full(columns, value) for temperature, value in noise.items()}
    return Bank(offsets, gains, column_noise)


def full_scale_error(gains, nominal_gain, full_scale=FULL_SCALE):
    """Output error of each column at full scale against a column of the nominal gain."""
    return full_scale * (np.asarray(gains) / nominal_gain - 1)


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def noise_ratio(fixed_pattern, temporal):
    """Fixed-pattern sigma over temporal rms, above 1 where the fixed pattern dominates a dark row."""
    if temporal <= 0:
        raise BenchError("the temporal noise must be positive")
    return fixed_pattern / temporal


def figures(bank, nominal_gain):
    offset_sigma = float(np.std(bank.offsets))
    relative_gain = float(np.std(bank.gains / nominal_gain))
    error = float(np.std(full_scale_error(bank.gains, nominal_gain)))
    result = {
        "columns": len(bank.offsets),
        "offset_mean_mv": float(np.mean(bank.offsets)) * 1e3,
        "offset_sigma_mv": offset_sigma * 1e3,
        "offset_spread_mv": spread(bank.offsets) * 1e3,
        "gain_nominal": nominal_gain,
        "gain_sigma_pct": relative_gain * 100,
        "gain_error_full_scale_mv": error * 1e3,
        "gain_error_full_scale_input_uv": error / nominal_gain * 1e6,
    }
    for temperature, column_noise in bank.noise.items():
        temporal = rms(column_noise)
        result[f"noise_{temperature}c_uv"] = temporal * 1e6
        result[f"offset_to_noise_{temperature}c"] = noise_ratio(offset_sigma, temporal)
    return result


# INPUTS FROM THE RUNS

def read_offsets(folder, corner=CORNER, least=SAMPLES):
    """Offset of every mismatch sample, in volts, in sample order."""
    folder = Path(folder)
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)$")
    samples = {}
    if folder.is_dir():
        for run in folder.iterdir():
            match = pattern.match(run.name)
            if match and run.is_dir():
                samples[int(match.group(1))] = run
    if len(samples) < least:
        raise BenchError(f"{folder}: {len(samples)} {corner} samples, at least {least} needed")
    values = [read_figures(samples[number] / "run.log", ["offset_mv"])["offset_mv"] for number in sorted(samples)]
    return np.array(values) * 1e-3


def read_gain(folder):
    """The model's closed-loop gain from its bench's run."""
    return read_figures(Path(folder) / "command.log", ["closed_loop_gain"])["closed_loop_gain"]


def read_units(deck):
    """Sizes of the sampling units (XCS) and feedback units (XCF) in a deck, in um."""
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"{deck}: missing")
    units = {"XCS": [], "XCF": []}
    for line in deck.read_text().splitlines():
        tokens = line.split()
        if len(tokens) < 4 or tokens[3] != "cap_cmim":
            continue
        kind = re.match(r"(XCS|XCF)\d*$", tokens[0], re.IGNORECASE)
        if not kind:
            continue
        sizes = dict(re.findall(r"\b([wl])=([0-9.]+)u\b", line))
        if set(sizes) != {"w", "l"}:
            raise BenchError(f"{deck}: {tokens[0]} has no size in um")
        units[kind.group(1).upper()].append((float(sizes["w"]), float(sizes["l"])))
    if not units["XCS"] or not units["XCF"]:
        raise BenchError(f"{deck}: no sampling or no feedback capacitor")
    if len(set(units["XCS"] + units["XCF"])) != 1:
        raise BenchError(f"{deck}: the capacitors are not all one unit")
    return units["XCS"][0], len(units["XCS"]), len(units["XCF"])


def read_noise(folder, corner=CORNER, temperatures=TEMPERATURES):
    """Temporal noise in volts rms for each temperature, from the runs of a sweep."""
    folder = Path(folder)
    noise = {}
    runs = sorted(folder.glob(f"{corner}_temp_*")) if folder.is_dir() else []
    for run in runs:
        temperature = read_figures(run / "run.log", ["noise_temp_c"])["noise_temp_c"]
        noise[round(temperature)] = read_figures(run / "post.log", ["noise_uv"])["noise_uv"] * 1e-6
    missing = [str(temperature) for temperature in temperatures if temperature not in noise]
    if missing:
        raise BenchError(f"{folder}: no noise run at {', '.join(missing)} C")
    return {temperature: noise[temperature] for temperature in temperatures}


# REPORT

def report(result, offset_samples, sigma, units):
    mean, sample_sigma = mean_and_sigma(offset_samples)
    lines = [
        f"bank of {result['columns']} columns at {CORNER}, seed {SEED}",
        f"offset_samples = {len(offset_samples)}",
        f"offset_samples_mean_mv = {mean * 1e3:.4f}",
        f"offset_samples_sigma_mv = {sample_sigma * 1e3:.4f}",
        f"offset_mean_mv = {result['offset_mean_mv']:.4f}",
        f"offset_sigma_mv = {result['offset_sigma_mv']:.4f}",
        f"offset_spread_mv = {result['offset_spread_mv']:.4f}",
        f"unit_sigma_pct = {sigma * 100:.4f}",
        f"capacitor_units = {units[0]} sampling, {units[1]} feedback",
        f"gain_nominal = {result['gain_nominal']:.5f}",
        f"gain_sigma_pct = {result['gain_sigma_pct']:.4f}",
        f"gain_sigma_expected_pct = {gain_sigma(*units, sigma) * 100:.4f}",
        f"gain_error_full_scale_mv = {result['gain_error_full_scale_mv']:.4f}",
        f"gain_error_full_scale_input_uv = {result['gain_error_full_scale_input_uv']:.2f}",
    ]
    for temperature in TEMPERATURES:
        lines.append(f"noise_{temperature}c_uv = {result[f'noise_{temperature}c_uv']:.2f}")
    for temperature in TEMPERATURES:
        lines.append(f"offset_to_noise_{temperature}c = {result[f'offset_to_noise_{temperature}c']:.3f}")
    lines.append("Offsets, noise and the input error are input-referred. The offset and model runs are at 27 C.")
    lines.append("assumptions:")
    lines.extend(f"  {assumption}" for assumption in ASSUMPTIONS)
    return "\n".join(lines)


def histogram(offsets, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    offsets_mv = np.asarray(offsets) * 1e3
    mean = np.mean(offsets_mv)
    sigma = np.std(offsets_mv)
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.hist(offsets_mv, bins=40, color="tab:blue", edgecolor="white")
    axes.axvline(mean - sigma, color="tab:red", linestyle="--", linewidth=1, label="mean +/- 1 sigma")
    axes.axvline(mean + sigma, color="tab:red", linestyle="--", linewidth=1)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("columns")
    axes.set_title(f"{len(offsets_mv)} columns at {CORNER}, sigma {sigma:.3f} mV, spread {spread(offsets_mv):.3f} mV",
                   fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m enkolo.estimate")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the offset, model and noise runs")
    parser.add_argument("--network", type=Path, default=ROOT / "cells" / "column.spice",
                        help="netlist with the sampling and feedback capacitors")
    parser.add_argument("--picture", type=Path, default=PICTURE, help="histogram of the drawn offsets")
    arguments = parser.parse_args(argv)
    runs = arguments.runs

    # INPUTS
    try:
        offset_samples = read_offsets(runs / "offset" / "spec" / "offset")
        nominal_gain = read_gain(runs / "model" / "spec" / "model" / CORNER)
        size, sampling_units, feedback_units = read_units(arguments.network)
        noise = read_noise(runs / "noise" / "spec" / "noise")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # DRAW
    sigma = unit_sigma(*size)
    mean, sample_sigma = mean_and_sigma(offset_samples)
    rng = np.random.default_rng(SEED)
    drawn = draw_bank(rng, COLUMNS, mean, sample_sigma, nominal_gain, sigma, noise,
                      sampling_units, feedback_units)

    print(report(figures(drawn, nominal_gain), offset_samples, sigma, (sampling_units, feedback_units)))
    histogram(drawn.offsets, arguments.picture)
    print(f"histogram in {arguments.picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
