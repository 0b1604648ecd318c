"""Loop gain by Tian's double injection, and its phase margin."""

import numpy as np

from .spice import BenchError


def tian_loop_gain(v_driver, v_load, i_load):
    """Loop gain from the two injections at one break point.

    v_driver, v_load: node voltages on the driver and load sides of the probe
    source (driver minus load = 1) in the voltage-injection run. i_load: the
    probe source's current toward the load side in the current-injection run,
    with 1 A injected into the driver-side node. A negative-feedback loop
    comes out positive at low frequency.
    """
    voltage_gain = -v_driver / v_load
    current_gain = (1 - i_load) / i_load
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first fall of |gain| through 1.

    Returns the margin and the crossover frequency. A loop whose gain never
    crosses 1 from above cannot be judged and raises BenchError, and so does
    one whose gain at the lowest frequency is not positive: that is positive
    feedback, whose margin taken from the phase alone would read 180 deg high.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise BenchError("loop gain needs at least two rising frequency points")
    magnitude = np.log10(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if magnitude[0] <= 0:
        raise BenchError("loop gain is below 1 at the lowest frequency")
    if gain[0].real <= 0:
        raise BenchError(f"loop gain at the lowest frequency is not positive ({gain[0]:.3g}): the loop's sign is wrong")
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise BenchError("loop gain never falls through 1")

    k = crossings[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_f = np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return 180.0 + np.degrees(phase_at), 10 ** log_f
