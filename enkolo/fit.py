"""Fits of the model's parameters to the core's block runs."""

import numpy as np
from scipy.optimize import least_squares

from .model import Column
from .spice import BenchError

ELEMENTS = ("gm1", "g1", "c1", "tau3", "gm6", "g2", "c2", "rz", "cgd")


def capacitance(frequency, current, voltage, at=1e6):
    """Capacitance from the current into a node for a voltage across it, near 'at' Hz."""
    frequency = np.asarray(frequency, dtype=float)
    k = int(np.argmin(np.abs(np.log(frequency / at))))
    if voltage[k] == 0:
        raise BenchError("no voltage across the capacitance")
    return float(np.imag(current[k] / voltage[k]) / (2 * np.pi * frequency[k]))


def coupling(frequency, v_inp, v_inn, at=1e6):
    """Share of inn's movement that inp follows in the closed loop, near 'at' Hz."""
    frequency = np.asarray(frequency, dtype=float)
    k = int(np.argmin(np.abs(np.log(frequency / at))))
    if v_inn[k] == 0:
        raise BenchError("inn does not move")
    share = float(np.real(v_inp[k] / v_inn[k]))
    if not 0 <= share < 1:
        raise BenchError(f"inp follows inn by {share:.3f}, outside 0 to 1")
    return share


def crossing(frequency, response):
    """Frequency where |response| first falls through 1, interpolated on log scales."""
    magnitude = np.log10(np.abs(response))
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if falls.size == 0:
        raise BenchError("response never falls through 1")
    k = falls[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    return 10 ** (np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k]))


def first_guess(frequency, loop_gain, inject, beta, cc):
    """Element values from the responses' asymptotes, to start the fit.

    loop_gain: the column's loop gain; inject: V(n1) and V(out) for 1 A into
    out with inn held; cc: the Miller capacitor's own value.
    """
    _, vo_inject = inject
    g2 = 1 / np.real(vo_inject[0])
    gm6 = 1 / abs(vo_inject[np.argmin(np.abs(np.log(frequency / 1e6)))])
    crossover = crossing(frequency, loop_gain)
    gm1 = 2 * np.pi * crossover * cc / beta
    g1 = gm1 * gm6 * beta / (g2 * abs(loop_gain[0]))
    return {
        "gm1": gm1, "g1": g1, "c1": cc / 4, "tau3": 1 / (2 * np.pi * 20 * crossover),
        "gm6": gm6, "g2": g2, "c2": 1e-12, "rz": 1.5 / gm6, "cgd": cc / 20,
    }


def fit_ota(frequency, loop_gain, inject, capacitors, cc, gm1=None, highest=3e8, weight=3.0):
    """Element values of the two-stage model that best give the column's loop gain.

    loop_gain is matched in log magnitude and phase up to 'highest', with
    'weight', and the two responses to a current into out, which fix the
    absolute scale, up to three times it. capacitors: cf, cs and cin of the
    column (and the coupling of inp); cc and, if given, gm1 are held at their
    own measured values. Returns the elements and the rms misfit of the loop gain in dB and
    degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_band = frequency <= highest
    inject_band = frequency <= highest * 3
    if np.count_nonzero(inject_band) < 20:
        raise BenchError("too few frequency points to fit")
    loop_gain = np.asarray(loop_gain)
    inject = [np.asarray(response) for response in inject]
    for response in (loop_gain, *inject):
        if response.shape != frequency.shape or np.any(response == 0) or not np.all(np.isfinite(response)):
            raise BenchError("a response is missing, zero or not finite")

    free = [name for name in ELEMENTS if not (name == "gm1" and gm1 is not None)]
    held = {"cc": cc} if gm1 is None else {"cc": cc, "gm1": gm1}

    def column(x):
        return Column(**capacitors, **held, **dict(zip(free, np.exp(x))))

    def parts(x):
        model = column(x)
        loop = np.log(model.loop_gain(frequency[loop_band]) / loop_gain[loop_band])
        v1, vo = model.open_loop(frequency[inject_band], injected=True)
        response = [np.log(v1 / inject[0][inject_band]), np.log(vo / inject[1][inject_band])]
        return loop, response

    def residual(x):
        loop, response = parts(x)
        pieces = [weight * loop.real, weight * wrap(loop.imag)]
        for part in response:
            pieces += [part.real, wrap(part.imag)]
        return np.concatenate(pieces)

    beta = capacitors["cf"] / (capacitors["cf"] + capacitors["cs"] + capacitors["cin"])
    guess = first_guess(frequency, loop_gain, inject, beta * (1 - capacitors.get("coupling", 0.0)), cc)
    if gm1 is not None:
        guess["g1"] *= gm1 / guess["gm1"]
    best = None
    for c1_scale in (0.3, 1.0, 3.0):
        for tau3_scale in (0.3, 1.0, 3.0):
            start = dict(guess, c1=guess["c1"] * c1_scale, tau3=guess["tau3"] * tau3_scale)
            x0 = np.log([start[name] for name in free])
            result = least_squares(residual, x0, method="lm", max_nfev=4000)
            if best is None or result.cost < best.cost:
                best = result
    loop, _ = parts(best.x)
    misfit_db = 20 / np.log(10) * np.sqrt(np.mean(loop.real ** 2))
    misfit_deg = np.degrees(np.sqrt(np.mean(wrap(loop.imag) ** 2)))
    return dict(zip(free, np.exp(best.x)), **held), float(misfit_db), float(misfit_deg)


def wrap(phase):
    return np.angle(np.exp(1j * phase))
