"""Input-referred noise of one readout, estimated from .noise in reset and in amplify.

The output sample is vcm + vp + (1 + G) vn(t2) - G vn(t1) + G dpix, with G = Cs / Cf,
vn(t1) the noise between inn and inp frozen when rst falls, vn(t2) the amplifier's
input noise when the output is read a time dt later, and vp the noise frozen on inp.
Referred to the input: (1 + 1/G) vn(t2) - vn(t1) + vp / G.

Above f_dt = 1 / (2 pi dt) the two samples are treated as drawn from the reset and
amplify spectra, correlated by cos(2 pi f dt). Below f_dt the noise is slow against
the sample interval: it is taken from the reset spectrum alone and weighted by
|1 + 1/G - exp(j 2 pi f dt)|^2, the double sample's response. The amplify spectrum is
not used there, because in amplify inn and inp float and .noise shows the gate
current of the input devices integrating on them without bound, while in a real
readout that integration starts at the fall of rst.
"""

import numpy as np

from .spice import BenchError

BOLTZMANN = 1.380649e-23


def integrate(frequency, density_squared):
    """Trapezoidal integral over frequency."""
    if frequency.size < 2:
        return 0.0
    return float(np.sum(0.5 * (density_squared[1:] + density_squared[:-1]) * np.diff(frequency)))


def readout_noise(frequency, reset_density, amplify_density, gain, delay, temp_c, adc_cap,
                  reference_density=None):
    """Parts and total of the input-referred noise, in volts rms.

    reset_density: noise density between inn and inp in reset (V/sqrt(Hz));
    amplify_density: noise density on out in amplify; reference_density: noise
    density on inp in reset; gain: the column's gain G; delay: time from the fall
    of rst to the read (s).
    """
    frequency = np.asarray(frequency, dtype=float)
    reset_density = np.abs(np.asarray(reset_density, dtype=complex))
    amplify_density = np.abs(np.asarray(amplify_density, dtype=complex)) / gain
    if reference_density is None:
        reference_density = np.zeros_like(frequency)
    reference_density = np.abs(np.asarray(reference_density, dtype=complex)) / gain
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise BenchError("noise spectra need rising frequencies")
    if any(density.shape != frequency.shape for density in (reset_density, amplify_density, reference_density)):
        raise BenchError("noise spectra are not on one frequency grid")
    if gain <= 0 or delay <= 0 or adc_cap <= 0 or temp_c < -273.15:
        raise BenchError("gain, delay and ADC capacitance must be positive")

    phase = 2 * np.pi * frequency * delay
    slow = frequency < 1 / (2 * np.pi * delay)
    fast = ~slow
    weight = np.abs(1 + 1 / gain - np.exp(1j * phase)) ** 2

    slow_part = integrate(frequency[slow], weight[slow] * reset_density[slow] ** 2)
    reset = integrate(frequency[fast], reset_density[fast] ** 2)
    amplify = integrate(frequency[fast], amplify_density[fast] ** 2)
    correlated = 2 * integrate(
        frequency[fast], np.cos(phase[fast]) * reset_density[fast] * amplify_density[fast])
    reference = integrate(frequency, reference_density**2)
    adc = BOLTZMANN * (temp_c + 273.15) / adc_cap / gain**2
    total = slow_part + reset + amplify - correlated + reference + adc
    if total <= 0:
        raise BenchError("noise sum is not positive")
    return {
        "slow": np.sqrt(slow_part),
        "reset": np.sqrt(reset),
        "amplify": np.sqrt(amplify),
        "cds": np.sign(correlated) * np.sqrt(abs(correlated)),
        "reference": np.sqrt(reference),
        "adc": np.sqrt(adc),
        "total": np.sqrt(total),
    }
