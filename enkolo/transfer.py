"""Transfer error of a sequence of readout cycles against 4 times the pixel step."""

from .spice import BenchError


def transfer_errors(outputs, steps, dark, gain=4.0):
    """Error of each cycle, in volts, referred to the dark cycle.

    outputs: output read in each cycle; steps: the column-line step of each
    cycle (reset level minus signal level); dark: index of the dark cycle.
    """
    if len(outputs) != len(steps) or not outputs:
        raise BenchError("outputs and steps differ in length or are empty")
    if not 0 <= dark < len(outputs):
        raise BenchError("dark cycle is out of range")
    return [
        (output - outputs[dark]) - gain * (step - steps[dark])
        for output, step in zip(outputs, steps)
    ]


def worst(errors, skip=()):
    """Largest magnitude and its index, leaving out the indices in skip."""
    kept = [(abs(error), index) for index, error in enumerate(errors) if index not in skip]
    if not kept:
        raise BenchError("no cycle left to judge")
    magnitude, index = max(kept)
    return magnitude, index
