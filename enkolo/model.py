"""Behavioural model of one column in amplify, with its parameters from block runs.

The OTA is two stages with Miller compensation through Rz and Cc, in the
column's capacitive feedback:

    n1:   C1 dV1/dt + Cgd d(V1 - Vo)/dt = i1 - G1 (V1 - V1q) - (V1 - Vz) / Rz
    Cc:   Cc d(Vz - Vo)/dt = (V1 - Vz) / Rz
    out:  C2 dVo/dt + Cc d(Vo - Vz)/dt + Cgd d(Vo - V1)/dt + Cf d(Vo - Vn)/dt
              = I7 - i6(V1) - G2 (Vo - Voq)
    inn:  Cs d(Vn - Vpix)/dt + Cin dVn/dt + Cf d(Vn - Vo)/dt = Iinn
    inp:  Cp dVp/dt + Ct d(Vp - Vt)/dt = Iinp

In small signal the loop gain is gm1 (1 - k) beta times the second stage,
with beta = Cf / (Cf + Cs + Cin), k the share of inn's movement that inp
follows through the pair's gate-to-tail capacitance Ct, and the zero near
1 / (Cc (Rz - 1/gm6)), moved a little by the driver's Cgd. The closed-loop
gain is Cs / Cf L / (1 + L).

In large signal the first stage's current i1 follows its measured curve
against Vn - Vp (half at once, half through the mirror's pole 1/tau3), whose
slope at zero current is gm1, and its sinking share fades as n1 nears ground
by what G1 does not already take. The driver's current i6 follows the
current that M6 carried against V(n1) in a large step, so a full-scale
step cuts M6 off and the output slews on I7 until n1 recovers. Rz follows
its measured resistance against its source level, and the tail Vt sits
between the two gates, on the lower one once the pair is unbalanced.
"""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from .loop import phase_margin
from .spice import BenchError

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Column:
    gm1: float       # first-stage transconductance, S
    g1: float        # conductance at n1, S
    c1: float        # capacitance at n1, F
    tau3: float      # mirror pole time constant, s
    gm6: float       # driver transconductance, S
    g2: float        # conductance at out, S
    c2: float        # capacitance at out besides Cc and Cf, F
    cc: float        # Miller capacitor, F
    rz: float        # nulling resistor, Ohm
    cf: float        # feedback capacitor, F
    cs: float        # sampling capacitor, F
    cin: float       # OTA input capacitance at inn, F
    cgd: float = 0.0     # driver's gate-drain capacitance, n1 to out, F
    cp: float = 1e-12    # capacitance on inp, F
    itail: float = 0.0   # tail current, A
    i7: float = 0.0      # output-stage current, A
    v1q: float = 0.0     # V(n1) at the operating point, V
    voq: float = 0.0     # V(out) at the operating point, V
    vos: float = 0.0     # inn - inp at the operating point, V
    vk: float = 0.05     # n1 level where the first stage stops sinking, V
    iinn: float = 0.0    # leakage into inn, A
    iinp: float = 0.0    # leakage into inp, A
    coupling: float = 0.0       # share of inn's movement that reaches inp through the tail
    driver_curve: tuple = None  # V(n1) and the driver's current from the large step
    stage_curve: tuple = None   # inn - inp and the first stage's current, n1 held
    floor_curve: tuple = None   # V(n1) and the share of the sinking current left
    rz_curve: tuple = None      # Rz's source level and its resistance

    # SMALL SIGNAL

    @property
    def beta(self):
        return self.cf / (self.cf + self.cs + self.cin)

    @property
    def ideal_gain(self):
        return self.cs / self.cf

    @property
    def zero(self):
        """Left-half-plane zero of the Miller branch, rad/s (negative if in the right half).

        With Cgd it is the root of gm6 (1 + s Cc Rz) = s Cc + s Cgd (1 + s Cc Rz)
        nearer 1 / (Cc (Rz - 1/gm6)).
        """
        estimate = 1.0 / (self.cc * (self.rz - 1.0 / self.gm6))
        if self.cgd == 0:
            return estimate
        roots = np.roots([self.cgd * self.cc * self.rz, self.cc + self.cgd - self.gm6 * self.cc * self.rz, -self.gm6])
        return float(-roots[np.argmin(np.abs(-roots - estimate))].real)

    def mirror(self, s):
        return (1 + s * self.tau3 / 2) / (1 + s * self.tau3)

    def miller(self, s):
        return s * self.cc / (1 + s * self.cc * self.rz) + s * self.cgd

    def open_loop(self, frequency, injected=False):
        """V(n1) and V(out) for 1 V on inn (inp grounded), or for 1 A into out.

        The loads are those of the open-loop block run: Cf from out to inn,
        which is driven, and everything else at out in C2.
        """
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        yz = self.miller(s)
        y11 = self.g1 + s * self.c1 + yz
        y12 = -yz
        y21 = self.gm6 - yz
        y22 = self.g2 + s * (self.c2 + self.cf) + yz
        if injected:
            right1, right2 = np.zeros_like(s), np.ones_like(s)
        else:
            right1, right2 = self.gm1 * self.mirror(s), s * self.cf
        determinant = y11 * y22 - y12 * y21
        v1 = (right1 * y22 - y12 * right2) / determinant
        vo = (y11 * right2 - y21 * right1) / determinant
        return v1, vo

    def loop_gain(self, frequency):
        """Return ratio of the first stage in the column's own feedback."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        yz = self.miller(s)
        y11 = self.g1 + s * self.c1 + yz
        y21 = self.gm6 - yz
        y22 = self.g2 + s * (self.c2 + self.cf * (1 - self.beta)) + yz
        vo = -y21 / (y11 * y22 + yz * y21)
        return -self.gm1 * (1 - self.coupling) * self.mirror(s) * self.beta * vo

    def dc_loop_gain(self):
        return self.gm1 * (1 - self.coupling) * self.gm6 * self.beta / (self.g1 * self.g2)

    def closed_loop_gain(self):
        """Cs / Cf reduced by the finite loop gain; Cin enters through beta."""
        loop = self.dc_loop_gain()
        return self.ideal_gain * loop / (1 + loop)

    def poles(self):
        """Poles of the loop gain apart from the mirror's, rad/s, smallest first."""
        # y11 y22 + yz y21 times (1 + s Cc Rz), a cubic in s
        cc, rz = self.cc, self.rz
        c2 = self.c2 + self.cf * (1 - self.beta)
        dz = np.array([cc * rz, 1.0])
        nz = np.polyadd([cc, 0.0], np.polymul([self.cgd, 0.0], dz))
        y11 = np.polyadd(np.polymul([self.c1, self.g1], dz), nz)
        y22 = np.polyadd(np.polymul([c2, self.g2], dz), nz)
        y21 = np.polysub(self.gm6 * dz, nz)
        cubic = np.polyadd(np.polymul(y11, y22), np.polymul(nz, y21))
        quotient, _ = np.polydiv(cubic, dz)
        roots = np.roots(quotient)
        return roots[np.argsort(np.abs(roots))]

    def tracking(self, frequency):
        """Crossover fc (Hz), phase margin (deg), z / fc and p2 / fc of the loop."""
        gain = self.loop_gain(frequency)
        margin, crossover = phase_margin(frequency, gain)
        p2 = abs(self.poles()[1]) / (2 * np.pi)
        z = self.zero / (2 * np.pi)
        return crossover, margin, z / crossover, p2 / crossover

    # LARGE SIGNAL

    def driver(self, v1):
        """M6's current: the measured curve below the operating point, its gm above."""
        if self.driver_curve is None or v1 >= self.v1q:
            return max(self.i7 + self.gm6 * (v1 - self.v1q), 0.0)
        levels, currents = self.driver_curve
        shift = levels[-1] - self.v1q
        scale = self.i7 / currents[-1]
        return scale * float(np.interp(v1 + shift, levels, currents, left=0.0))

    @property
    def pair_range(self):
        """Input difference over which the pair hands its current from one side to the other, V."""
        if self.stage_curve is None:
            return self.itail / self.gm1
        inputs, currents = self.stage_curve
        zero = float(np.interp(0.0, currents, inputs))
        slope = float(np.interp(zero, inputs, np.gradient(currents, inputs)))
        return (currents.max() - currents.min()) / 2 / slope

    def tail_weights(self, vn, vp):
        """How the tail follows inn and inp: half each when balanced, the lower gate alone when not."""
        lean = np.tanh((vn - vp) / self.pair_range)
        return (1 - lean) / 2, (1 + lean) / 2

    def nulling(self, source):
        """Rz with its source at 'source': the measured curve, scaled to the fitted Rz at V1q."""
        if self.rz_curve is None:
            return self.rz
        levels, resistance = self.rz_curve
        return self.rz * float(np.interp(source, levels, resistance) / np.interp(self.v1q, levels, resistance))

    def first_stage(self, vn, vp, v1):
        """Output current of the first stage into n1.

        With a measured curve, gm1 is that curve's own slope at zero current,
        which the fit holds.
        """
        if self.stage_curve is None:
            current = self.itail * np.tanh(self.gm1 * (vn - vp - self.vos) / self.itail)
            share = np.tanh(max(v1, 0.0) / self.vk)
        else:
            inputs, currents = self.stage_curve
            zero = float(np.interp(0.0, currents, inputs))
            current = float(np.interp(zero + vn - vp - self.vos, inputs, currents))
            share = self.sinking_share(v1, -float(currents.min()))
        return current * share if current < 0 else current

    def sinking_share(self, v1, full):
        """Share of the full sinking current 'full' that the first stage gives at V(n1) = v1.

        The floor run measures the sinking current S(v1) with the pair fully
        unbalanced. The model's current into n1 is then -full share - G1 (v1 - V1q),
        since n1's equation takes G1's current as well, and setting it to -S(v1)
        gives share = S(v1) / full + G1 (V1q - v1) / full. Without G1's part the
        mirror's output conductance would count twice.
        """
        return float(np.interp(v1, *self.floor_curve)) + self.g1 * (self.v1q - v1) / full

    def start(self, vo, vp, vpix):
        """Model state at rest with the output at vo: V1, Vz, Vo, Vn, Vp, mirror current."""
        # driver current that holds vo, then the input that gives it
        current = self.i7 - self.g2 * (vo - self.voq)
        v1 = self.v1q + (current - self.i7) / self.gm6
        stage = self.g1 * (v1 - self.v1q)
        ratio = np.clip(stage / self.itail, -0.999999, 0.999999)
        vn = vp + self.vos + self.itail * np.arctanh(ratio) / self.gm1
        return np.array([v1, v1, vo, vn, vp, stage / 2])

    def settle(self, time, pixel, state, stop, step=0.5e-9):
        """Integrate from time[0] with the column line pixel(t) until stop.

        time, pixel: the column-line waveform that drives Cs. Returns the
        model's time points and states (V1, Vz, Vo, Vn, Vp, mirror current).
        """
        slope = np.gradient(pixel, time)
        # inp hangs on Cp and on the pair's gate-to-tail capacitance, which
        # gives it the share 'coupling' of inn's movement when balanced
        tail_cap = 2 * self.cp * self.coupling / (1 - self.coupling)
        mass = np.array([
            [self.c1 + self.cgd, 0, -self.cgd, 0, 0, 0],
            [0, self.cc, -self.cc, 0, 0, 0],
            [-self.cgd, -self.cc, self.c2 + self.cc + self.cf + self.cgd, -self.cf, 0, 0],
            [0, 0, -self.cf, self.cs + self.cin + self.cf, 0, 0],
            [0, 0, 0, 0, self.cp + tail_cap, 0],
            [0, 0, 0, 0, 0, self.tau3],
        ])

        def rates(t, x):
            v1, vz, vo, vn, vp, delayed = x
            follow_n, follow_p = self.tail_weights(vn, vp)
            mass[4, 3] = -tail_cap * follow_n
            mass[4, 4] = self.cp + tail_cap * (1 - follow_p)
            stage = self.first_stage(vn, vp, v1)
            resistor = (v1 - vz) / self.nulling(min(v1, vz))
            currents = np.array([
                stage / 2 + delayed - self.g1 * (v1 - self.v1q) - resistor,
                resistor,
                self.i7 - self.driver(v1) - self.g2 * (vo - self.voq),
                self.cs * np.interp(t, time, slope) + self.iinn,
                self.iinp,
                stage / 2 - delayed,
            ])
            return np.linalg.solve(mass, currents)

        solution = solve_ivp(rates, (time[0], stop), state, method="Radau", max_step=step,
                             rtol=1e-7, atol=1e-9, dense_output=False)
        if not solution.success:
            raise BenchError(f"model integration failed: {solution.message}")
        return solution.t, solution.y


# MEASURES ON A WAVEFORM

def value_at(time, signal, at):
    time = np.asarray(time, dtype=float)
    if at < time[0] or at > time[-1]:
        raise BenchError(f"no sample at {at:g} s")
    return float(np.interp(at, time, signal))


def settling_error(time, signal, at, final_at):
    """Signed error of signal at 'at' against its value at final_at (negative while still below it)."""
    return value_at(time, signal, at) - value_at(time, signal, final_at)


def agreement(transistor_error, model_error):
    """Distance between two signed settling errors, so errors on either side of final add up."""
    return abs(transistor_error - model_error)


def settling_time(time, signal, start, final_at, band):
    """Time after start at which signal last leaves final +- band.

    A signal that never leaves the band settles at once (0). One that enters it
    only in the last tenth of the time to final_at can't be judged, since its
    final value is then no final value.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    final = value_at(time, signal, final_at)
    window = (time >= start) & (time <= final_at)
    if np.count_nonzero(window) < 2:
        raise BenchError("too few samples between start and the final time")
    t, error = time[window], np.abs(signal[window] - final) - band
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    share = error[last] / (error[last] - error[last + 1])
    settled = float(t[last] + share * (t[last + 1] - t[last]) - start)
    if settled > 0.9 * (final_at - start):
        raise BenchError("signal enters the band too close to the final time")
    return settled


# NOISE

def readout_noise(frequency, density, amplify_loop, reset_loop, column, temp_c, adc_cap, delay):
    """Input-referred rms noise of one read, V, with its parts.

    density: the OTA's input-referred noise density (V/sqrt(Hz)); amplify_loop,
    reset_loop: the loop gain in each state on the same grid. The OTA's noise
    reaches the read through each closed loop, (1 + 1/G) times in amplify, and
    only above 1 / (2 pi delay), since the double sample cancels what is slower.
    The reset switch leaves kT/C on inn. Its copy leaves kT/C on inp, which inn
    does not follow at the switch's bandwidth, so it counts once in the reset
    sample and once more divided by G. The ADC's kT/C is divided by G.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise BenchError("noise spectra need rising frequencies")
    kt = BOLTZMANN * (temp_c + 273.15)
    gain = column.ideal_gain
    fast = frequency >= 1 / (2 * np.pi * delay)
    closed = lambda loop: np.abs(loop / (1 + loop)) ** 2
    squared = np.abs(density) ** 2
    parts = {
        "amplify": (1 + 1 / gain) ** 2 * np.trapezoid(squared[fast] * closed(amplify_loop)[fast], frequency[fast]),
        "reset": np.trapezoid(squared[fast] * closed(reset_loop)[fast], frequency[fast]),
        "switch": kt / (column.cs + column.cf + column.cin),
        "replica": kt / column.cp * (1 + 1 / gain ** 2),
        "adc": kt / adc_cap / gain ** 2,
    }
    total = sum(parts.values())
    return {**{name: float(np.sqrt(value)) for name, value in parts.items()}, "total": float(np.sqrt(total))}
