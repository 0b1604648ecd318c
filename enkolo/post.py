"""Figures that a bench's ngspice run can't combine itself.

Run from the project root after a deck, as signoff's post script:
python3 -m enkolo.post column|loop|noise. It reads the run folder given by
SIGNOFF_DIR (or the current folder) and prints 'name = value' lines.
"""

import cmath
import math
import sys

import numpy as np

from . import loop, noise, transfer
from .spice import BenchError, read_figures, read_table, run_post

CYCLES = 7
DARK = 1
OVER_RANGE = 5
LOOP_STATES = ("amplify_030", "amplify_060", "amplify_090", "reset")


def column(folder):
    names = [f"read_{k}" for k in range(1, CYCLES + 1)] + [f"step_{k}" for k in range(1, CYCLES + 1)]
    values = read_figures(folder / "run.log", names)
    outputs = [values[f"read_{k}"] for k in range(1, CYCLES + 1)]
    steps = [values[f"step_{k}"] for k in range(1, CYCLES + 1)]
    errors = transfer.transfer_errors(outputs, steps, DARK)
    magnitude, index = transfer.worst(errors, skip=(OVER_RANGE,))
    for k, error in enumerate(errors, start=1):
        print(f"error_{k}_mv = {error * 1e3:.4f}")
    print(f"worst_cycle = {index + 1}")
    print(f"recovery_error_mv = {abs(errors[OVER_RANGE + 1]) * 1e3:.4f}")
    print(f"transfer_error_mv = {magnitude * 1e3:.4f}")


def loop_gain(folder, state):
    """Frequency and loop gain of one state from the loop deck's two injections."""
    frequency, voltages = read_table(folder / f"loop_{state}_v.txt")
    current_frequency, currents = read_table(folder / f"loop_{state}_i.txt")
    if frequency.shape != current_frequency.shape or np.any(frequency != current_frequency):
        raise BenchError(f"loop_{state}: the two injections are on different grids")
    try:
        gain = loop.tian_loop_gain(voltages["v_driver"], voltages["v_load"], currents["i_load"])
    except KeyError as error:
        raise BenchError(f"loop_{state}: vector {error} missing") from None
    return frequency, gain


def loop_margins(folder):
    margins = {}
    for state in LOOP_STATES:
        frequency, gain = loop_gain(folder, state)
        margin, crossover = loop.phase_margin(frequency, gain)
        margins[state] = margin
        # the sweep's lowest point, where the phase is not yet flat at every corner
        print(f"loop_gain_{frequency[0] / 1e3:.0f}khz_{state}_db = {20 * math.log10(abs(gain[0])):.2f}")
        print(f"loop_phase_{frequency[0] / 1e3:.0f}khz_{state}_deg = {math.degrees(cmath.phase(gain[0])):.1f}")
        print(f"crossover_{state}_mhz = {crossover / 1e6:.3f}")
        print(f"phase_margin_{state}_deg = {margin:.2f}")
    worst_state = min(margins, key=margins.get)
    print(f"worst_state = {LOOP_STATES.index(worst_state) + 1}")
    print(f"phase_margin_deg = {margins[worst_state]:.2f}")


def noise_parts(folder):
    """The parts of the read noise from a noise run's spectra, with its temperature."""
    values = read_figures(folder / "run.log", ["read_delay_s", "noise_temp_c", "adc_cap_f", "column_gain",
                                               "noise_gain_ratio"])
    spectra = {}
    for name in ("reset", "held", "frozen", "amplify"):
        frequency, vectors = read_table(folder / f"noise_{name}.txt")
        if "onoise_spectrum" not in vectors:
            raise BenchError(f"noise_{name}.txt: onoise_spectrum missing")
        # the switches' kT/C is in every frozen and held run, so zeros there mean a run
        # that probed a dead node, whose part would read as silent
        if name in ("frozen", "held") and not np.any(np.abs(vectors["onoise_spectrum"]) > 0):
            raise BenchError(f"noise_{name}.txt holds no noise")
        spectra[name] = (frequency, vectors["onoise_spectrum"])
    frequency = spectra["reset"][0]
    for name, (other, _) in spectra.items():
        if other.shape != frequency.shape or np.any(other != frequency):
            raise BenchError(f"noise_{name}.txt is on another frequency grid")
    parts = noise.readout_noise(
        frequency, spectra["reset"][1], spectra["held"][1], spectra["frozen"][1], spectra["amplify"][1],
        ratio=values["noise_gain_ratio"], gain=values["column_gain"], delay=values["read_delay_s"],
        temp_c=values["noise_temp_c"], adc_cap=values["adc_cap_f"],
    )
    return dict(parts, temp_c=values["noise_temp_c"], ratio=values["noise_gain_ratio"],
                gain=values["column_gain"])


def noise_sum(folder):
    parts = noise_parts(folder)
    print(f"noise_gain = {parts['ratio'] * parts['gain']:.4f}")
    for name in ("slow", "held", "frozen", "amplify", "adc", "cross", "upper"):
        print(f"noise_{name}_uv = {parts[name] * 1e6:.2f}")
    print(f"noise_tail_pct = {parts['tail'] * 100:.2f}")
    print(f"noise_uv = {parts['total'] * 1e6:.2f}")


COMMANDS = {"column": column, "loop": loop_margins, "noise": noise_sum}


def main(argv=None):
    return run_post(COMMANDS, "enkolo.post", argv)


if __name__ == "__main__":
    sys.exit(main())
