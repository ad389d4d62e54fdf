"""Output error and noise model of jelvreg.

The regulated output at trim code k, rail V_R, load I_L and temperature T is

    V_OUT = G(k, T) * (V_REF + V_os(T) + dV_line(V_R, T) + dV_load(I_L, T))

G is the ladder gain VOUT/FB, measured with the ladder alone, so it holds the
segment ratios and the switch resistances. Each code's gain is taken with VOUT
and the high trim pins at that code's own output (1.20 V times its step-table
ratio), because the switch gates sit at VOUT and their on-resistance follows
it. Taken at 1.20 V for every code, G put the output 0.57 mV too low at code
+15 (tt, 27 C). V_os is the offset at FB at the trim point (code 0, 2.4 V,
1 mA), systematic and random together. dV_line and dV_load are the changes at
FB from the trim point's rail and load, measured in the closed loop at code 0
and taken as piecewise linear between the measured rails and loads.
Temperature enters through G, V_os, dV_line and dV_load, each measured at 0,
27 and 85 C and interpolated linearly between.

The model leaves out: the interaction of rail and load (each is measured with
the other at the trim point), the change of the loop gain with the code (the
ladder moves the feedback factor by at most 3.5%), the reference's own error
and noise (the reference is an ideal source through 1 kohm), the ripple at
the carrier frequency, and any noise that .noise does not see. The poly
resistors rppd and rhigh make thermal noise in .noise but no flicker noise.

The output noise density at code k is the density at code 0 times
G(k)/G(0), from a .noise run of the closed loop at the corner's rail and
temperature.
"""

import bisect
import math

from model.trim import CODES, TARGET_V, pick_code

BOLTZMANN = 1.380649e-23


def interpolate(points, x):
    """Piecewise linear through (x, y) points, extended linearly past the ends."""
    xs = sorted(points)
    if len(xs) == 1:
        return points[xs[0]]
    index = min(max(bisect.bisect_left(xs, x), 1), len(xs) - 1)
    x0, x1 = xs[index - 1], xs[index]
    y0, y1 = points[x0], points[x1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


class ErrorModel:
    def __init__(self, vref, gains, trim_rail, trim_load, code0):
        """Parameters from the ladder and the closed loop at code 0.

        gains: {temp: {code: VOUT/FB}} of the ladder alone, each code at its own output.
        code0: {temp: {(rail, load): VOUT}} of the closed loop at code 0, which
        must hold the trim point and rails and loads that share it.
        """
        self.vref = vref
        self.gains = gains
        self.trim_rail = trim_rail
        self.trim_load = trim_load
        self.offset = {}
        self.line = {}
        self.load = {}
        for temp, points in code0.items():
            if (trim_rail, trim_load) not in points:
                raise ValueError(f"no trim point at {temp} C")
            gain = gains[temp][0]
            feedback = {key: vout / gain for key, vout in points.items()}
            reference = feedback[(trim_rail, trim_load)]
            self.offset[temp] = reference - vref
            self.line[temp] = {rail: fb - reference for (rail, load), fb in feedback.items() if load == trim_load}
            self.load[temp] = {load: fb - reference for (rail, load), fb in feedback.items() if rail == trim_rail}

    def gain(self, code, temp):
        return interpolate({t: table[code] for t, table in self.gains.items()}, temp)

    def feedback(self, rail, load, temp):
        """Voltage that the loop holds at FB."""
        offset = interpolate(self.offset, temp)
        line = interpolate({t: interpolate(terms, rail) for t, terms in self.line.items()}, temp)
        regulation = interpolate({t: interpolate(terms, load) for t, terms in self.load.items()}, temp)
        return self.vref + offset + line + regulation

    def vout(self, code, rail, load, temp):
        return self.gain(code, temp) * self.feedback(rail, load, temp)

    def untrimmed_error(self, temp):
        return self.vout(0, self.trim_rail, self.trim_load, temp) - TARGET_V

    def step_table(self, temp):
        """Output at each code over the output at code 0."""
        gains = self.gains[temp]
        return {code: gains[code] / gains[0] for code in CODES}

    def trimmed_code(self, table, temp):
        """Code that the production trim picks from the model's code 0 output."""
        return pick_code(self.vout(0, self.trim_rail, self.trim_load, temp), table)

    def line_regulation(self, temp, low, high):
        """Output change per volt of rail at code 0 and the trim load, V/V."""
        return (self.vout(0, high, self.trim_load, temp) - self.vout(0, low, self.trim_load, temp)) / (high - low)

    def load_regulation(self, temp, low, high):
        """Output change per ampere of load at code 0 and the trim rail, V/A."""
        return (self.vout(0, self.trim_rail, high, temp) - self.vout(0, self.trim_rail, low, temp)) / (high - low)

    def drift_ppm(self, low, high):
        """Mean output drift at code 0 and the trim point, ppm/K."""
        first = self.vout(0, self.trim_rail, self.trim_load, low)
        last = self.vout(0, self.trim_rail, self.trim_load, high)
        return (last - first) / TARGET_V / (high - low) * 1e6


def integrate_noise(spectrum, low, high):
    """RMS of a density (V/sqrt(Hz)) over a band, trapezoidal in power."""
    points = [(f, d) for f, d in spectrum if low <= f <= high]
    if len(points) < 2 or points[0][0] > low * 1.01 or points[-1][0] < high * 0.99:
        raise ValueError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    power = 0.0
    for (f0, d0), (f1, d1) in zip(points, points[1:]):
        power += (f1 - f0) * (d0 * d0 + d1 * d1) / 2
    return math.sqrt(power)


def thermal_density(resistance, temp):
    """Thermal noise of a resistor, V/sqrt(Hz)."""
    return math.sqrt(4 * BOLTZMANN * (temp + 273.15) * resistance)
