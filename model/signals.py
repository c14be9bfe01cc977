"""Periodic differential test signals at the pins, common mode VDD/2 implied."""

import math
from dataclasses import dataclass, field

import numpy as np

from model.spice import ModelError

INPUT_HZ = 0.95e9
FULL_SCALE = 1.6                           # V peak to peak, differential
EDGE_RISE = 300e-12                        # 10-90 % rise of the Gaussian edge
PWL_POINTS = 128                           # PWL corners over one period

# A Gaussian step response runs from 10 % to 90 % in 2 x 1.2816 sigma.
RISE_PER_SIGMA = 2 * 1.2815515655446004

_erf = np.frompyfunc(math.erf, 1, 1)


def normal_cdf(x):
    """Phi(x) = (1 + erf(x / sqrt 2)) / 2, elementwise."""
    return 0.5 * (1.0 + np.asarray(_erf(np.asarray(x, dtype=float) / math.sqrt(2)), dtype=float))


class Periodic:
    """A waveform of period 1 / frequency, callable on an array of instants."""

    frequency: float

    @property
    def period(self):
        return 1.0 / self.frequency

    def corners(self, points=PWL_POINTS):
        """points + 1 even instants over one period and the wave at them, the last equal to the first."""
        if int(points) != points or points < 8:
            raise ModelError(f"a PWL period needs at least 8 points, not {points}")
        instants = self.period * np.arange(int(points) + 1) / int(points)
        values = np.asarray(self(instants), dtype=float)
        values[-1] = values[0]
        return instants, values

    def pwl(self, scale=1.0, points=PWL_POINTS):
        """ngspice PWL text of scale x v(t) over one period, repeated from t = 0 (r=0).

        The on-chip 50 ohm terminations halve each source's swing at its pin, so with scale 1 on one
        side and -1 on the other, each around VDD/2 behind 50 ohm, the pins see exactly v(t). The
        model's input is that Thevenin voltage.
        """
        instants, values = self.corners(points)
        pairs = " ".join(f"{instant:.9e} {scale * value:.6f}" for instant, value in zip(instants, values))
        return f"pwl({pairs}) r=0"

    def pwl_expression(self, scale=1.0, points=PWL_POINTS):
        """The same wave as a behavioural source, v = pwl(time mod T, corners).

        An independent PWL source puts a timestep breakpoint on every corner, which took a 36-period
        deck of bilt_top from 70 s to 131 s with half the corners. The behavioural form sets none.
        """
        instants, values = self.corners(points)
        pairs = ", ".join(f"{instant:.9e}, {scale * value:.6f}" for instant, value in zip(instants, values))
        return f"v = pwl(time - {self.period:.12e} * floor(time / {self.period:.12e}), {pairs})"

    def piecewise(self, points=PWL_POINTS):
        """The wave as the PWL source makes it: straight lines between the same points."""
        instants, values = self.corners(points)
        return PiecewiseLinear(self.frequency, instants, values)


class PiecewiseLinear(Periodic):
    """v(t) interpolated linearly between points of one period, repeated."""

    def __init__(self, frequency, instants, values):
        _check_positive(frequency=frequency)
        self.frequency = frequency
        self.instants = np.asarray(instants, dtype=float)
        self.values = np.asarray(values, dtype=float)
        if (self.instants.shape != self.values.shape or self.instants.size < 2
                or np.any(np.diff(self.instants) <= 0)
                or not math.isclose(self.instants[-1] - self.instants[0], self.period, rel_tol=1e-9)):
            raise ModelError("a piecewise-linear period needs rising instants over exactly one period")

    def __call__(self, time):
        phase = self.instants[0] + np.mod(np.asarray(time, dtype=float) - self.instants[0], self.period)
        return np.interp(phase, self.instants, self.values)


@dataclass
class Sine(Periodic):
    """v(t) = amplitude x sin(2 pi frequency t + phase)."""
    amplitude: float = FULL_SCALE / 2
    frequency: float = INPUT_HZ
    phase: float = 0.0

    def __post_init__(self):
        _check_positive(frequency=self.frequency)

    def __call__(self, time):
        return self.amplitude * np.sin(2 * math.pi * self.frequency * np.asarray(time, dtype=float)
                                       + self.phase)


@dataclass
class GaussianEdge(Periodic):
    """A square wave through a Gaussian filter, scaled to swing from -amplitude to +amplitude.

    The filter's impulse response is a Gaussian of standard deviation sigma, so an isolated edge is
    Phi((t - t_edge) / sigma) and rises from 10 % to 90 % in 2 x 1.2816 sigma. The wave rises at
    delay + k T and falls at delay + (k + duty) T, with T = 1 / frequency, and rise is the wave's
    own 10-90 % time between its extremes. At 0.95 GHz a 300 ps edge reaches into the next one, so
    sigma is found by bisection (146.2 ps, against 117.0 ps for an isolated edge). Note that the
    result is close to a sine, whose 10-90 % time is 0.295 T (311 ps at 0.95 GHz).
    """
    amplitude: float = FULL_SCALE / 2
    frequency: float = INPUT_HZ
    rise: float = EDGE_RISE
    delay: float = 0.0
    duty: float = 0.5
    sigma: float = field(init=False)

    def __post_init__(self):
        _check_positive(frequency=self.frequency, rise=self.rise)
        if not 0 < self.duty < 1:
            raise ModelError(f"duty cycle {self.duty} outside (0, 1)")
        if self.rise >= min(self.duty, 1 - self.duty) * self.period:
            raise ModelError(f"a {self.rise * 1e12:.0f} ps edge does not fit in the pulse")
        self.sigma = self._fit_sigma()

    def _filtered_square(self, phase, sigma):
        """Sum over k of Phi((phase - k T) / sigma) - Phi((phase - (k + duty) T) / sigma), 0 to 1."""
        phase = np.asarray(phase, dtype=float)
        high = np.zeros_like(phase)
        for shift in range(-2, 3):
            start = shift * self.period
            stop = start + self.duty * self.period
            high += normal_cdf((phase - start) / sigma) - normal_cdf((phase - stop) / sigma)
        return high

    def _normalised(self, phase, sigma):
        """The filtered square mapped onto -1 at its lowest and +1 at its highest."""
        top, bottom = self._filtered_square([0.5 * self.duty * self.period,
                                             0.5 * (1 + self.duty) * self.period], sigma)
        return 2 * (self._filtered_square(phase, sigma) - bottom) / (top - bottom) - 1

    def _rise_time(self, sigma):
        """10-90 % time of the rising edge at phase 0, both crossings found by bisection."""
        levels = np.array([-0.8, 0.8])
        low = np.full(2, -0.5 * (1 - self.duty) * self.period)
        high = np.full(2, 0.5 * self.duty * self.period)
        for _ in range(50):
            middle = 0.5 * (low + high)
            below = self._normalised(middle, sigma) < levels
            low = np.where(below, middle, low)
            high = np.where(below, high, middle)
        crossings = 0.5 * (low + high)
        return crossings[1] - crossings[0]

    def _fit_sigma(self):
        low, high = 0.0, self.rise / RISE_PER_SIGMA * 2
        for _ in range(40):
            middle = 0.5 * (low + high)
            if self._rise_time(middle) < self.rise:
                low = middle
            else:
                high = middle
        sigma = 0.5 * (low + high)

        # The rise time saturates near a sine's 0.295 T as sigma grows, so a slow edge can have no filter.
        if abs(self._rise_time(sigma) - self.rise) > 1e-3 * self.rise:
            raise ModelError(f"no Gaussian filter gives a {self.rise * 1e12:.0f} ps edge at "
                             f"{self.frequency / 1e9:.3g} GHz")
        return sigma

    def __call__(self, time):
        phase = np.mod(np.asarray(time, dtype=float) - self.delay + 0.5 * (1 - self.duty) * self.period,
                       self.period) - 0.5 * (1 - self.duty) * self.period
        return self.amplitude * self._normalised(phase, self.sigma)


def _check_positive(**values):
    for name, value in values.items():
        try:
            valid = math.isfinite(float(value)) and float(value) > 0
        except (TypeError, ValueError):
            valid = False
        if not valid:
            raise ModelError(f"{name} must be a positive number, not {value!r}")
