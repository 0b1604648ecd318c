"""Input-referred noise of one readout, estimated from .noise in reset and in amplify.

The output sample is vcm + vp + (1 + G) vn(t2) - G vn(t1) + G dpix, with G = Cs / Cf,
vn = v(inn) - v(inp), vn(t1) frozen when rst falls, vn(t2) the amplifier's input noise
when the output is read a time dt later, and vp the noise frozen on inp at t1.
Referred to the input: (1 + 1/G) vn(t2) + F, where F = vp / G - vn(t1) is the frozen
part. vp and vn(t1) are left on the capacitors by the same opening of the switches, so
F is taken from one .noise run on (1 + 1/G) v(inp) - v(inn) in reset, not summed from
two spectra as if they were independent.

Below f_dt = 1 / (2 pi dt) the noise is slow against the sample interval: the vn part
is taken from the reset spectrum alone and weighted by |1 + 1/G - exp(j 2 pi f dt)|^2,
the double sample's response, and vp / G is added to it. The amplify spectrum is not
used there, because in amplify inn and inp float and .noise shows the gate current of
the input devices integrating on them without bound, while in a real readout that
integration starts at the fall of rst.

Above f_dt the frozen part and the amplify sample are summed as independent. They are
not: the OTA's own noise is in both, while the switches' noise is only in F. Their
cross term is bounded by Cauchy-Schwarz, 2 |integral sqrt(S_F S_amplify)|, and below
f_dt the cross term of vn and vp likewise. The row's figure is the sum with the bound
added, so the estimate leans high by at most the bound.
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
                  reference_density=None, frozen_density=None):
    """Parts and total of the input-referred noise, in volts rms.

    reset_density: density of v(inn) - v(inp) in reset (V/sqrt(Hz)); amplify_density:
    density on out in amplify; reference_density: density on inp in reset;
    frozen_density: density of (1 + 1/G) v(inp) - v(inn) in reset, already referred to
    the input (without it, vn alone is frozen); gain: the column's gain G; delay: time
    from the fall of rst to the read (s).
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise BenchError("noise spectra need rising frequencies")
    if gain <= 0 or delay <= 0 or adc_cap <= 0 or temp_c < -273.15:
        raise BenchError("gain, delay and ADC capacitance must be positive")
    zero = np.zeros_like(frequency)
    reset_density = np.abs(np.asarray(reset_density, dtype=complex))
    amplify_density = np.abs(np.asarray(amplify_density, dtype=complex)) / gain
    reference_density = zero if reference_density is None else np.abs(np.asarray(reference_density, dtype=complex)) / gain
    frozen_density = reset_density if frozen_density is None else np.abs(np.asarray(frozen_density, dtype=complex))
    densities = (reset_density, amplify_density, reference_density, frozen_density)
    if any(density.shape != frequency.shape for density in densities):
        raise BenchError("noise spectra are not on one frequency grid")

    # SLOW AGAINST THE SAMPLE INTERVAL
    phase = 2 * np.pi * frequency * delay
    slow = frequency < 1 / (2 * np.pi * delay)
    fast = ~slow
    weight = np.abs(1 + 1 / gain - np.exp(1j * phase)) ** 2
    slow_part = integrate(frequency[slow], weight[slow] * reset_density[slow] ** 2)
    reference = integrate(frequency[slow], reference_density[slow] ** 2)
    slow_bound = 2 * integrate(frequency[slow], np.sqrt(weight[slow]) * reset_density[slow] * reference_density[slow])

    # FAST: FROZEN PART AND AMPLIFY SAMPLE
    frozen = integrate(frequency[fast], frozen_density[fast] ** 2)
    amplify = integrate(frequency[fast], amplify_density[fast] ** 2)
    fast_bound = 2 * integrate(frequency[fast], frozen_density[fast] * amplify_density[fast])

    adc = BOLTZMANN * (temp_c + 273.15) / adc_cap / gain**2
    independent = slow_part + reference + frozen + amplify + adc
    bound = slow_bound + fast_bound
    if independent <= 0:
        raise BenchError("noise sum is not positive")
    return {
        "slow": np.sqrt(slow_part),
        "reference": np.sqrt(reference),
        "frozen": np.sqrt(frozen),
        "amplify": np.sqrt(amplify),
        "adc": np.sqrt(adc),
        "bound": np.sqrt(bound),
        "independent": np.sqrt(independent),
        "low": np.sqrt(max(independent - bound, 0.0)),
        "total": np.sqrt(independent + bound),
    }
