"""Input-referred noise of one readout, estimated from .noise in reset and in amplify.

When the switches open at t1, charge conservation on inn leaves
Gn (vp - vn) + vo on the output, with vp, vn and vo the noise of inp, inn and out
at t1 and Gn the amplify noise gain, 1 + (Cs + Cin + Cwire) / Cf. The amplifier's
input noise d(t2) = vn - vp at the read, a time dt later, adds Gn d(t2). Referred
to the input by G = Cs / Cf, with r = Gn / G:

    r d(t2) - (r - 1/G) d(t1) + h(t1),   h = (vp + vo - vn) / G

and the part frozen at t1 is F = h - (r - 1/G) d(t1). The bench measures r in
amplify and takes F from one .noise run, so that its parts keep their correlation.

Below f_dt = 1 / (2 pi dt) the noise is slow against the sample interval: d is
taken from the reset spectrum alone and weighted by |r - (r - 1/G) exp(-j 2 pi f dt)|^2,
the double sample's response, and h is added to it. The amplify spectrum is not
used there, because in amplify inn and inp float and .noise shows the gate current
of the input devices integrating on them without bound, while in a real readout
that integration starts at the fall of rst.

Above f_dt the two samples share only the core's own noise, whose values at t1 and
t2 are uncorrelated there, so the parts are summed as independent, which is the
row's figure. The Cauchy-Schwarz bound of the cross terms, 2 |integral sqrt(S1 S2)|,
is printed beside it as an upper end that full correlation would reach.

Each sweep stops where the switches' kT/C has converged, and the integral above its
last point is taken as a 1/f^2 tail, S(f_last) f_last. A tail over TAIL_LIMIT of
its part means that the sweep stopped too early, and the sum fails.
"""

import numpy as np

from .spice import BenchError

BOLTZMANN = 1.380649e-23
TAIL_LIMIT = 0.05


def integrate(frequency, density_squared):
    """Trapezoidal integral over frequency."""
    if frequency.size < 2:
        return 0.0
    return float(np.sum(0.5 * (density_squared[1:] + density_squared[:-1]) * np.diff(frequency)))


def tail(frequency, density_squared):
    """The integral above the last point of a spectrum that falls as 1/f^2 there."""
    return float(density_squared[-1] * frequency[-1])


def readout_noise(frequency, reset_density, held_density, frozen_density, amplify_density,
                  ratio, gain, delay, temp_c, adc_cap):
    """Parts and total of the input-referred noise, in volts rms.

    reset_density: density of v(inn) - v(inp) in reset (V/sqrt(Hz)); held_density and
    frozen_density: h and F in reset, already referred to the input; amplify_density:
    density on out in amplify; ratio: Gn / G; gain: the column's gain G; delay: time
    from the fall of rst to the read (s).
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise BenchError("noise spectra need rising frequencies")
    if gain <= 0 or delay <= 0 or adc_cap <= 0 or temp_c < -273.15:
        raise BenchError("gain, delay and ADC capacitance must be positive")
    if not np.isfinite(ratio) or ratio * gain < gain + 1 - 0.05:
        raise BenchError(f"the amplify noise gain {ratio * gain:.4g} is below 1 + G")
    reset = np.abs(np.asarray(reset_density, dtype=complex)) ** 2
    held = np.abs(np.asarray(held_density, dtype=complex)) ** 2
    frozen = np.abs(np.asarray(frozen_density, dtype=complex)) ** 2
    amplify = (np.abs(np.asarray(amplify_density, dtype=complex)) / gain) ** 2
    if any(spectrum.shape != frequency.shape for spectrum in (reset, held, frozen, amplify)):
        raise BenchError("noise spectra are not on one frequency grid")
    slow = frequency < 1 / (2 * np.pi * delay)
    fast = ~slow
    if np.count_nonzero(fast) < 2:
        raise BenchError("the noise sweep ends below 1 / (2 pi dt)")

    # SLOW AGAINST THE SAMPLE INTERVAL
    phase = 2 * np.pi * frequency[slow] * delay
    weight = np.abs(ratio - (ratio - 1 / gain) * np.exp(-1j * phase)) ** 2
    slow_part = integrate(frequency[slow], weight * reset[slow])
    held_part = integrate(frequency[slow], held[slow])
    slow_cross = 2 * integrate(frequency[slow], np.sqrt(weight * reset[slow] * held[slow]))

    # FAST: FROZEN PART AND AMPLIFY SAMPLE
    parts = {}
    tails = {}
    for name, spectrum in (("frozen", frozen), ("amplify", amplify)):
        inside = integrate(frequency[fast], spectrum[fast])
        tails[name] = tail(frequency, spectrum)
        parts[name] = inside + tails[name]
        if parts[name] > 0 and tails[name] > TAIL_LIMIT * parts[name]:
            raise BenchError(f"the {name} part has {tails[name] / parts[name]:.0%} above the sweep's end")
    product = np.sqrt(frozen * amplify)
    fast_cross = 2 * (integrate(frequency[fast], product[fast]) + tail(frequency, product))

    adc = BOLTZMANN * (temp_c + 273.15) / adc_cap / gain**2
    independent = slow_part + held_part + parts["frozen"] + parts["amplify"] + adc
    cross = slow_cross + fast_cross
    if independent <= 0:
        raise BenchError("noise sum is not positive")
    return {
        "slow": np.sqrt(slow_part),
        "held": np.sqrt(held_part),
        "frozen": np.sqrt(parts["frozen"]),
        "amplify": np.sqrt(parts["amplify"]),
        "adc": np.sqrt(adc),
        "cross": np.sqrt(cross),
        "total": np.sqrt(independent),
        "upper": np.sqrt(independent + cross),
        "tail": max(tails[name] / parts[name] if parts[name] > 0 else 0.0 for name in tails),
    }
