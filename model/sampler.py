"""Sampler of BILT as a nonlinear RC, with its parameters fitted to block decks at one corner."""

import copy
import math
import sys
from dataclasses import dataclass, field

import numpy as np

from bilt import measure, post
from bilt.measure import MeasureError, vector
from model.spice import CLOCK_STATE, CORE_STATE, ModelError, Setup, simulate, tub_diode_fixes

PERIOD = post.PERIOD
INPUT_HZ = post.INPUT_HZ
FULL_SCALE = 0.8                  # differential peak at the pins, V
SOURCE_OHM = 50.0                 # each side of the driver
FEEDTHROUGH_HZ = 1e9
STEP = 1e-12                      # integration step of the track RC
CONDUCTANCE_ORDERS = (3, 2)       # powers of the pin level and of the drop in G
DROP_LIMIT = 0.5                  # largest |V_DS| that the conductance fit covers, V
INSTANT_ORDER = 3
PEDESTAL_ORDER = 1
# The second difference over 250 ps follows w^2 up to about 1 GHz and stays bounded above,
# where the correction, a Taylor term of the tracking error, would otherwise run away.
CURVATURE_STEP = 250e-12


# PARAMETERS

@dataclass
class Sampler:
    """Fitted sampler of one corner. Times are in seconds from the bench clock's VDD/2 crossings."""
    vdd: float
    source_ohm: float                   # Thevenin resistance of each side (driver and termination)
    conductance: np.ndarray             # G[i, j] of v^i d^j, v the pin against VDD/2, d = V_pin - V_H
    chold_f: float                      # hold-node capacitance at VDD/2
    chold_slope_f_per_v: float
    track_start_s: float                # TRK rising after the clock's rising crossing
    start_v: float                      # hold node as the track starts
    instant_s: float                    # nominal sampling instant after the clock's falling crossing
    instant_poly: np.ndarray            # shift of the instant in powers of the differential level
    pedestal_poly: np.ndarray           # differential pedestal in powers of the differential level
    feedthrough_gain: float
    feedthrough_phase_rad: float
    feedthrough_hz: float = FEEDTHROUGH_HZ
    pin_f: float = 0.0                  # bootstrap capacitor and wells on the input side in track
    turn_on_s: float = 0.0              # switch still open this long after TRK rises
    turn_on_tau_s: float = 0.0          # then its conductance rises as 1 - b exp(-t / tau)
    turn_on_depth: float = 1.0          # b
    curvature_poly: np.ndarray = field(default_factory=lambda: np.zeros(1))  # s^2, powers of level
    fit_rms: dict = field(default_factory=dict)

    # EQUATIONS

    def switch_conductance(self, pin, drop, age=None):
        """G(V_pin, V_DS, t) = u(t) sum g_ij (V_pin - VDD/2)^i d^j, with d held to the fitted range
        and u the bootstrap's turn-on against the time since TRK rose."""
        level = np.asarray(pin) - self.vdd / 2
        drop = np.clip(drop, -DROP_LIMIT, DROP_LIMIT)
        total = np.zeros(np.broadcast(level, drop).shape)
        for i in range(self.conductance.shape[0]):
            for j in range(self.conductance.shape[1]):
                total = total + self.conductance[i, j] * level ** i * drop ** j
        if age is not None:
            total = total * turn_on(age, self.turn_on_s, self.turn_on_tau_s, self.turn_on_depth)
        return np.maximum(total, 1e-6)

    def ron_ohm(self, pin, drop=0.0):
        return 1.0 / self.switch_conductance(pin, drop)

    def capacitance(self, hold):
        """C_H(V_H) = C0 + C1 (V_H - VDD/2)."""
        return self.chold_f + self.chold_slope_f_per_v * (np.asarray(hold) - self.vdd / 2)

    def switch_current(self, thevenin, hold, age=None, iterations=4):
        """Current into the hold node from a side whose source is thevenin behind R_s.

        i = G (V_pin - V_H) with V_pin = V_th - R_s i, solved by fixed-point iteration on G.
        """
        current = np.zeros(np.broadcast(thevenin, hold).shape)
        for _ in range(iterations):
            pin = thevenin - self.source_ohm * current
            conductance = self.switch_conductance(pin, pin - hold, age)
            current = conductance * (thevenin - hold) / (1 + self.source_ohm * conductance)
        return current

    def slopes(self, thevenin, pin, hold, age=None):
        """dV_pin/dt and dV_H/dt of one side.

        C_H(V_H) dV_H/dt = i and C_pin dV_pin/dt = (V_th - V_pin) / R_s - i, where C_pin is the
        bootstrap capacitor and wells that the input side carries in track. Without C_pin the pin
        follows the source drop at once, and its slope is returned as zero.
        """
        if self.pin_f > 0:
            current = self.switch_conductance(pin, pin - hold, age) * (pin - hold)
            pin_slope = (thevenin - pin - self.source_ohm * current) / (self.source_ohm * self.pin_f)
        else:
            current = self.switch_current(thevenin, hold, age)
            pin_slope = np.zeros_like(current)
        return pin_slope, current / self.capacitance(hold)

    def track(self, source, starts, stops, steps=None):
        """Hold-node voltages of both sides over the track, one row a sample (Heun steps).

        Each track starts from start_v on both sides, and the differential Thevenin voltage
        source(t) is split about VDD/2. Returns (time, V_HP, V_HN), each samples x (steps + 1).
        """
        starts = np.atleast_1d(np.asarray(starts, dtype=float))
        stops = np.atleast_1d(np.asarray(stops, dtype=float))
        if steps is None:
            step = STEP
            if self.pin_f > 0:
                # explicit steps stay accurate only well inside the pin's own time constant
                step = min(step, self.source_ohm * self.pin_f / 4)
            steps = int(math.ceil(np.max(stops - starts) / step))
        if steps < 1 or np.any(stops <= starts):
            raise ModelError("each track must end after it starts")
        delta = (stops - starts) / steps
        time = starts[:, None] + delta[:, None] * np.arange(steps + 1)
        signal = np.asarray(source(time), dtype=float)
        if signal.shape != time.shape or not np.all(np.isfinite(signal)):
            raise ModelError("the source must return finite values of its argument's shape")
        sides = []
        for sign in (1.0, -1.0):
            thevenin = self.vdd / 2 + sign * signal / 2
            hold = np.empty_like(time)
            hold[:, 0] = self.start_v
            pin = thevenin[:, 0].copy()
            for k in range(steps):
                pin_first, hold_first = self.slopes(thevenin[:, k], pin, hold[:, k], delta * k)
                pin_guess = pin + delta * pin_first
                hold_guess = hold[:, k] + delta * hold_first
                pin_second, hold_second = self.slopes(thevenin[:, k + 1], pin_guess, hold_guess,
                                                      delta * (k + 1))
                pin = pin + delta * (pin_first + pin_second) / 2
                hold[:, k + 1] = hold[:, k] + delta * (hold_first + hold_second) / 2
            sides.append(hold)
        return time, sides[0], sides[1]

    def instant_shift(self, level):
        """Shift of the effective instant against the differential level at the nominal instant."""
        return np.polyval(self.instant_poly[::-1], level)

    def pedestal(self, level):
        """Differential pedestal, k0 + k1 V_IN."""
        return np.polyval(self.pedestal_poly[::-1], level)

    def curvature(self, source, instants):
        """x'' of the source at the instants, (x(t + h) - 2 x(t) + x(t - h)) / h^2."""
        instants = np.asarray(instants, dtype=float)
        values = [np.asarray(source(instants + shift), dtype=float)
                  for shift in (-CURVATURE_STEP, 0.0, CURVATURE_STEP)]
        return (values[0] - 2 * values[1] + values[2]) / CURVATURE_STEP ** 2

    def tracking_correction(self, level, curvature):
        """c(V_IN) x'', the second-order part of the tracking error that the RC leaves out.

        The pedestal holds for a still input, and at the instant of a sine x'' = -w^2 x, so the
        term carries the gain error of the RC model at the frequency of the pairs.
        """
        return np.polyval(self.curvature_poly[::-1], level) * curvature

    def feedthrough(self, source, reads):
        """Hold-mode feedthrough a x(t + phase / omega), the input at the read advanced by its phase."""
        advance = self.feedthrough_phase_rad / (2 * math.pi * self.feedthrough_hz)
        return self.feedthrough_gain * np.asarray(source(np.asarray(reads) + advance), dtype=float)

    def instants(self, source, reads, period):
        """Effective sampling instants and the levels that set them, for each read."""
        reads = np.asarray(reads, dtype=float)
        nominal = reads - period / 2 + self.instant_s
        level = np.asarray(source(nominal), dtype=float)
        if level.shape != nominal.shape or not np.all(np.isfinite(level)):
            raise ModelError("the source must return finite values of its argument's shape")
        return nominal + self.instant_shift(level), level

    def hold(self, source, reads, period):
        """Differential held voltage V(HP) - V(HN) at each read instant."""
        return self.hold_and_track(source, reads, period)[0]

    def hold_and_track(self, source, reads, period):
        """The held voltages, and the mean of V(HP) - V(HN) over each track from TRK rising."""
        reads = np.atleast_1d(np.asarray(reads, dtype=float))
        if reads.size == 0 or not np.all(np.isfinite(reads)):
            raise ModelError("no read instants")
        instants, level = self.instants(source, reads, period)
        starts = reads - period + self.track_start_s
        _, positive, negative = self.track(source, starts, instants)
        curvature = self.curvature(source, reads - period / 2 + self.instant_s)
        held = (positive[:, -1] - negative[:, -1] + self.pedestal(level)
                + self.tracking_correction(level, curvature) + self.feedthrough(source, reads))
        return held, np.mean(positive - negative, axis=1)

    def latency(self, period):
        """Read instant less the effective sampling instant of a mid-scale level.

        The switch opens instant_s after the clock's fall, half a period before the read, and the
        hold node lags the pin by the track's time constant (R_s + R_on) C_H.
        """
        lag = (self.source_ohm + self.ron_ohm(self.vdd / 2)) * self.chold_f
        return period / 2 - self.instant_s - self.instant_shift(0.0) + lag

    def settling_mv(self, period=PERIOD):
        """Distance of the hold nodes from a still full-scale input when the switch opens, in mV.

        Each track starts from the precharged level, so the lowest input asks the most of it and
        the highest gives the switch the least gate drive; the worse side of either sign is given.
        """
        worst = 0.0
        for level in (FULL_SCALE, -FULL_SCALE):
            def still(time):
                return np.full(np.shape(time), level)
            start = self.track_start_s - period
            stop = -period / 2 + self.instant_s + self.instant_shift(level)
            _, positive, negative = self.track(still, [start], [stop])
            worst = max(worst, abs(positive[0, -1] - (self.vdd + level) / 2),
                        abs(negative[0, -1] - (self.vdd - level) / 2))
        return 1000 * worst

    def pin_gain(self, frequency, period=PERIOD):
        """Tone at the pins over the Thevenin tone, averaged over a period.

        Once the switch conducts the pin sees Y = jwC_pin + 1 / (R_on + 1 / jwC_H) behind R_s,
        linearised at mid-scale, and otherwise it carries the source unloaded.
        """
        omega = 2 * math.pi * frequency
        share = (period / 2 + self.instant_s - self.track_start_s - self.turn_on_s) / period
        admittance = 1j * omega * self.pin_f + 1 / (self.ron_ohm(self.vdd / 2) + 1 / (1j * omega * self.chold_f))
        return abs(1 - share + share / (1 + self.source_ohm * admittance))

    def figures(self):
        half = self.vdd / 2
        return {
            "ron_ohm": float(self.ron_ohm(half)),
            "ron_low_ohm": float(self.ron_ohm(half - FULL_SCALE / 2)),
            "ron_high_ohm": float(self.ron_ohm(half + FULL_SCALE / 2)),
            "ron_drop_plus_ohm": float(self.ron_ohm(half, 0.2)),
            "ron_drop_minus_ohm": float(self.ron_ohm(half, -0.2)),
            "source_ohm": self.source_ohm,
            "chold_ff": 1e15 * self.chold_f,
            "chold_slope_ff_per_v": 1e15 * self.chold_slope_f_per_v,
            "pin_ff": 1e15 * self.pin_f,
            "track_start_ns": 1e9 * self.track_start_s,
            "start_v": self.start_v,
            "turn_on_ps": 1e12 * self.turn_on_s,
            "turn_on_tau_ps": 1e12 * self.turn_on_tau_s,
            "turn_on_depth": self.turn_on_depth,
            "instant_ps": 1e12 * self.instant_s,
            **{f"instant_c{k}_ps": 1e12 * value for k, value in enumerate(self.instant_poly)},
            **{f"pedestal_k{k}_mv": 1e3 * value for k, value in enumerate(self.pedestal_poly)},
            **{f"curvature_c{k}_ps2": 1e24 * value for k, value in enumerate(self.curvature_poly)},
            "settling_mv": self.settling_mv(),
            "feedthrough_db": 20 * math.log10(max(self.feedthrough_gain, 1e-12)),
            "feedthrough_deg": math.degrees(self.feedthrough_phase_rad),
        }


def turn_on(age, delay, tau, depth=1.0):
    """u(t) = 1 - b exp(-(t - delay) / tau) after the delay and 0 before it.

    The switch conducts once GATE has passed the threshold, and the bootstrap then goes on
    charging GATE more slowly, so the conductance starts at 1 - b of its final value.
    """
    age, delay, tau, depth = (np.asarray(value, dtype=float) for value in (age, delay, tau, depth))
    late = np.maximum(age - delay, 0.0)
    decay = np.where(tau > 0, depth * np.exp(-late / np.where(tau > 0, tau, 1.0)), 0.0)
    return np.where(age >= delay, 1 - decay, 0.0)


# FITS

def fit_conductance(pin, drop, current, vdd, orders=CONDUCTANCE_ORDERS, age=None,
                    delays=(0.0,), taus=(0.0,), depths=(1.0,)):
    """Least-squares g_ij of i = u(t) sum g_ij (V_pin - VDD/2)^i d^(j+1) over |d| within DROP_LIMIT.

    The turn-on u takes the (delay, tau, depth) of the given grids that leaves the smallest
    residual, and the delay is then refined in tenths of its grid step. Returns
    (g, (delay, tau, depth), rms residual).
    """
    pin, drop, current = (np.asarray(values, dtype=float).ravel() for values in (pin, drop, current))
    age = np.full(pin.shape, np.inf) if age is None else np.asarray(age, dtype=float).ravel()
    if not (pin.size == drop.size == current.size == age.size):
        raise ModelError("conductance fit needs equal numbers of levels, drops, currents and ages")
    keep = np.abs(drop) <= DROP_LIMIT
    level, drop, current, age = pin[keep] - vdd / 2, drop[keep], current[keep], age[keep]
    terms = [(i, j) for i in range(orders[0] + 1) for j in range(orders[1] + 1)]
    if level.size < 4 * len(terms):
        raise ModelError(f"conductance fit needs at least {4 * len(terms)} points, has {level.size}")
    basis = np.column_stack([level ** i * drop ** (j + 1) for i, j in terms])

    def residual(delay, tau, depth):
        weighted = basis * turn_on(age, delay, tau, depth)[:, None]
        solution, *_ = np.linalg.lstsq(weighted, current, rcond=None)
        return float(np.sqrt(np.mean((current - weighted @ solution) ** 2))), solution

    best = None
    for delay in delays:
        for tau in taus:
            for depth in depths:
                rms, solution = residual(delay, tau, depth)
                if best is None or rms < best[-1]:
                    best = (solution, (delay, tau, depth), rms)
    if len(delays) > 1:
        step = delays[1] - delays[0]
        _, (centre, tau, depth), _ = best
        for delay in centre + step * np.arange(-10, 11) / 10:
            if delay >= 0:
                rms, solution = residual(delay, tau, depth)
                if rms < best[-1]:
                    best = (solution, (float(delay), tau, depth), rms)
    solution, turn, rms = best
    conductance = np.zeros((orders[0] + 1, orders[1] + 1))
    for (i, j), value in zip(terms, solution):
        conductance[i, j] = value
    return conductance, turn, rms


def fit_capacitance(current, pin_slope, hold_slope, hold, vdd):
    """C_pin, C0 and C1 of i = C_pin dV_pin/dt + (C0 + C1 (V_H - VDD/2)) dV_H/dt."""
    current, pin_slope, hold_slope, hold = (np.asarray(values, dtype=float).ravel()
                                            for values in (current, pin_slope, hold_slope, hold))
    if not (current.size == pin_slope.size == hold_slope.size == hold.size) or current.size < 12:
        raise ModelError("capacitance fit needs at least 12 points of equal length")
    basis = np.column_stack([pin_slope, hold_slope, (hold - vdd / 2) * hold_slope])
    (pin_f, chold_f, slope_f), *_ = np.linalg.lstsq(basis, current, rcond=None)
    if chold_f <= 0:
        raise ModelError(f"hold capacitance fitted as {chold_f:.3g} F")
    return float(pin_f), float(chold_f), float(slope_f)


def pair_instant(time, rising, falling, held_rising, held_falling):
    """Instant at which two model trajectories, one rising and one falling through the same level,
    differ by as much as their held values do, and the pedestal left at that instant.

    rising and falling are the model's differential hold voltages (no pedestal) on a grid of
    time from the nominal instant, and the held values are the transistors'. The crossing nearest
    to the nominal instant is taken. Returns (instant, pedestal).
    """
    time, rising, falling = (np.asarray(values, dtype=float) for values in (time, rising, falling))
    if time.size < 3 or not np.all(np.diff(time) > 0) or rising.shape != time.shape \
            or falling.shape != time.shape:
        raise ModelError("pair fit needs trajectories on one increasing time grid")
    gap = rising - falling
    centre = int(np.argmin(np.abs(time)))
    centre = min(max(centre, 1), time.size - 2)
    if not gap[centre + 1] > gap[centre - 1]:
        raise ModelError("the rising trajectory does not pull ahead of the falling one: slopes swapped")
    residual = gap - (held_rising - held_falling)
    index = np.nonzero((residual[:-1] <= 0) & (residual[1:] > 0))[0]
    if index.size == 0:
        raise ModelError(f"held difference {held_rising - held_falling:.4g} V outside the pair's span "
                         f"{gap.min():.4g} to {gap.max():.4g} V")
    share = residual[index] / (residual[index] - residual[index + 1])
    crossings = time[index] + share * (time[index + 1] - time[index])
    instant = float(crossings[np.argmin(np.abs(crossings))])
    model = np.interp(instant, time, rising) + np.interp(instant, time, falling)
    return instant, float((held_rising + held_falling - model) / 2)


def fit_poly(level, value, order, weight=None):
    """Coefficients, lowest power first, of a weighted least-squares polynomial."""
    level, value = np.asarray(level, dtype=float), np.asarray(value, dtype=float)
    weight = np.ones_like(level) if weight is None else np.asarray(weight, dtype=float)
    if level.size != value.size or level.size <= order:
        raise ModelError(f"polynomial of order {order} needs more than {order} points")
    basis = np.column_stack([level ** k for k in range(order + 1)]) * weight[:, None]
    solution, *_ = np.linalg.lstsq(basis, value * weight, rcond=None)
    return solution


def feedthrough_fit(time, pins, held, frequency=FEEDTHROUGH_HZ):
    """Gain and phase of a tone on the held voltage against the same tone at the pins."""
    held_amplitude, held_phase, _ = measure.tone_fit(time, held, frequency)
    pin_amplitude, pin_phase, _ = measure.tone_fit(time, pins, frequency)
    if pin_amplitude <= 0:
        raise ModelError("no tone at the pins")
    phase = (held_phase - pin_phase + math.pi) % (2 * math.pi) - math.pi
    return held_amplitude / pin_amplitude, phase


# DECKS

def source_pwl(points, vdd, sign):
    """PWL of one side's source, VDD/2 + sign x, from (time, differential level) points."""
    return "pwl(" + " ".join(f"{t:.6e} {vdd / 2 + sign * x:.6f}" for t, x in points) + ")"

# HOLD STATE AT TIME ZERO
HOLD_STATE = CLOCK_STATE + CORE_STATE


def bench_circuit(vdd, points):
    """The capture's source, clock, supply and loads around bilt_top, with a PWL input."""
    return f"""
.param per={PERIOD}
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
VSP sp 0 {source_pwl(points, vdd, 1)}
VSN sn 0 {source_pwl(points, vdd, -1)}
RSP sp inp {SOURCE_OHM}
RSN sn inn {SOURCE_OHM}
VCK ck 0 pulse(0 {vdd} 0.5n 100p 100p {{per/2-100p}} {{per}})
RCK ck clk 50
X1 inp inn clk outp outn vcmt vdd 0 bilt_top
COP outp 0 0.5p
CON outn 0 0.5p
""" + HOLD_STATE


SAVES = "save v(clk) v(sp) v(sn) v(inp) v(inn) v(vcmt) v(x1.hp) v(x1.hn) v(x1.trk)"
CLOCK_RISE = 0.55e-9              # first VDD/2 crossing of the bench clock
STEPS = ((-0.8, 0.8), (0.8, -0.8), (-0.4, 0.4), (0.4, -0.4), (0.0, 0.8), (0.0, -0.8),
         (0.8, 0.0), (-0.8, 0.0), (-0.6, 0.2), (0.6, -0.2))
STEP_RISE = 0.33e-9               # 2.4 V/ns a side for a full-scale step
STEP_AHEAD = 1.2e-9               # step starts this long before TRK falls
PAIR_SHARES = (-0.9, -0.6, -0.3, 0.0, 0.3, 0.6, 0.9)  # of the source amplitude
SEGMENT_AFTER = 0.3e-9
PAIR_WINDOW = 0.15e-9             # the pair fit looks for the instant this far either side


def clock_rise(k):
    return CLOCK_RISE + k * PERIOD


def step_points(steps, trk_fall):
    """Per period: move to the first level during PRE, then step to the second late in track."""
    points = [(0.0, 0.0)]
    for k, (first, second) in enumerate(steps, start=1):
        start = clock_rise(k) + PERIOD / 2 + trk_fall - STEP_AHEAD
        points += [(clock_rise(k) + 0.2e-9, points[-1][1]), (clock_rise(k) + 1.0e-9, first),
                   (start, first), (start + STEP_RISE, second)]
    return points


def sine_slope(level, amplitude=FULL_SCALE):
    """Slope of the 0.95 GHz sine of the given amplitude as it passes level, V/s."""
    return 2 * math.pi * INPUT_HZ * math.sqrt(max(amplitude ** 2 - level ** 2, 0.0))


def segment_points(pairs, instant, amplitude=FULL_SCALE):
    """Per period: the 0.95 GHz sine of the given amplitude from the precharge on, through the
    level at the nominal instant rising or falling, and held flat in hold."""
    points = [(0.0, 0.0)]
    omega = 2 * math.pi * INPUT_HZ
    for k, (level, sign) in enumerate(pairs, start=1):
        centre = clock_rise(k) + PERIOD / 2 + instant
        angle = math.asin(level / amplitude)
        phase = angle if sign > 0 else math.pi - angle
        times = np.arange(clock_rise(k) + 1.0e-9, centre + SEGMENT_AFTER, 20e-12)
        values = amplitude * np.sin(omega * (times - centre) + phase)
        points.append((clock_rise(k) + 0.2e-9, points[-1][1]))
        points += [(float(t), float(x)) for t, x in zip(times, values)]
    return points


# OPERATING POINT
# The whole circuit's operating point needs one of ngspice's fallbacks, and which one converges
# changes with the corner and the stimulus. The deck runner takes the warning of a fallback that
# failed as an error, so each deck first runs 10 ps with each of these settings in turn and keeps
# the first that converges without a warning.
CONVERGENCE = ("", ".options gminsteps=0", ".options gminsteps=20")


def run_deck(setup, name, circuit, saves, stop, largest_step=5e-12):
    """Run a deck to stop with the first convergence setting that starts it cleanly."""
    tail = f"""{tub_diode_fixes("x1.xcore")}
{saves}
tran 5p {{stop}} 0 {largest_step:.3g}
write {{name}}.raw"""
    failures = []
    for setting in CONVERGENCE:
        try:
            simulate(setup, f"{name}_start", circuit + setting, tail.format(stop="10p", name=f"{name}_start"))
        except ModelError as error:
            failures.append(str(error))
            continue
        return simulate(setup, name, circuit + setting, tail.format(stop=f"{stop:.6e}", name=name))
    raise ModelError(f"{name}: no operating point without a failed fallback: " + "; ".join(failures))


def run_periods(setup, name, points, periods, largest_step=5e-12):
    return run_deck(setup, name, bench_circuit(setup.vdd, points), SAVES, clock_rise(periods + 1) + 0.2e-9,
                    largest_step)


def feedthrough_circuit(vdd):
    """One sample, then the clock stopped low and a 1 GHz full-scale tone from 12 ns."""
    return f"""
.param per={PERIOD}
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
VSP sp 0 sin({vdd / 2} {FULL_SCALE} 1e9 12n 0 0)
VSN sn 0 sin({vdd / 2} {-FULL_SCALE} 1e9 12n 0 0)
RSP sp inp {SOURCE_OHM}
RSN sn inn {SOURCE_OHM}
VCK ck 0 pulse(0 {vdd} 0.5n 100p 100p {{per/2-100p}} 1)
RCK ck clk 50
X1 inp inn clk outp outn vcmt vdd 0 bilt_top
COP outp 0 0.5p
CON outn 0 0.5p
""" + HOLD_STATE


# MEASUREMENTS ON THE DECKS

@dataclass
class Record:
    """One deck's waveforms on a uniform grid, with each side's Thevenin source and pin current."""
    time: np.ndarray
    thevenin: tuple
    pins: tuple
    holds: tuple
    currents: tuple
    reads: np.ndarray
    trk_rises: np.ndarray
    trk_falls: np.ndarray
    ratio: float
    source_ohm: float

    def differential_source(self):
        time, level = self.time, self.thevenin[0] - self.thevenin[1]
        return lambda t: np.interp(t, time, level)


def read_record(vectors, vdd, step=1e-12):
    """Resample a deck onto an even grid and find the sources and currents of each side.

    The termination ratio rho = R_t / (R_t + 50) comes from the hold phases with the input away
    from zero, where the pins carry no current; each side's Thevenin voltage is then
    V_cmt + rho (V_s - V_cmt) behind 50 rho ohm.
    """
    raw_time = vector(vectors, "time")
    if raw_time.size < 100:
        raise ModelError("deck record too short")
    time = np.arange(raw_time[0], raw_time[-1], step)

    def wave(name):
        return np.interp(time, raw_time, vector(vectors, f"v({name})"))

    clock, trk = wave("clk"), wave("x1.trk")
    reads = measure.crossings(time, clock, vdd / 2, rising=True)
    trk_rises = measure.crossings(time, trk, vdd / 2, rising=True)
    trk_falls = measure.crossings(time, trk, vdd / 2, rising=False)
    if reads.size < 2 or trk_falls.size < 1:
        raise ModelError("deck record holds no complete period")

    sources = wave("sp"), wave("sn")
    pins = wave("inp"), wave("inn")
    holds = wave("x1.hp"), wave("x1.hn")
    centre = wave("vcmt")
    in_hold = clock < 0.1 * vdd
    for fall in trk_falls:
        in_hold &= ~((time > fall - 3e-9) & (time < fall + 0.3e-9))
    drive = sources[0] - sources[1]
    usable = in_hold & (np.abs(drive) > 0.3)
    if np.count_nonzero(usable) < 100:
        raise ModelError("no quiet hold phase with an input to read the termination from")
    ratio = float(np.median((pins[0] - pins[1])[usable] / drive[usable]))
    if not 0.3 < ratio < 0.7:
        raise ModelError(f"termination ratio {ratio:.3f} is not near one half")
    source_ohm = SOURCE_OHM * ratio
    thevenin = tuple(centre + ratio * (source - centre) for source in sources)
    currents = tuple((level - pin) / source_ohm for level, pin in zip(thevenin, pins))
    return Record(time, thevenin, pins, holds, currents, reads, trk_rises, trk_falls, ratio, source_ohm)


def track_windows(record, margin=0.1e-9):
    """Each track from TRK rising to margin before it falls: (time since TRK rose, fall) per point.

    Points outside every track get an age of -1.
    """
    age = np.full(record.time.shape, -1.0)
    fall = np.zeros(record.time.shape)
    for rise in record.trk_rises:
        later = record.trk_falls[record.trk_falls > rise]
        if later.size:
            inside = (record.time > rise) & (record.time < later[0] - margin)
            age[inside] = record.time[inside] - rise
            fall[inside] = later[0]
    if not np.any(age >= 0):
        raise ModelError("no track phase in the record")
    return age, fall


def timing(record):
    """TRK rising after the clock rises, the clock's fall to TRK's fall, and the start level."""
    rises, falls = [], []
    for read in record.reads[:-1]:
        rise = record.trk_rises[(record.trk_rises > read) & (record.trk_rises < read + PERIOD / 2)]
        fall = record.trk_falls[(record.trk_falls > read) & (record.trk_falls < read + PERIOD)]
        if rise.size and fall.size:
            rises.append(rise[0] - read)
            falls.append(fall[0] - read - PERIOD / 2)
    if not rises:
        raise ModelError("TRK edges missing from the record")
    starts = [np.interp(record.trk_rises, record.time, hold) for hold in record.holds]
    return float(np.median(rises)), float(np.median(falls)), float(np.median(np.concatenate(starts)))


def held_values(record):
    """V(HP) - V(HN) at each read after the settling period."""
    return np.interp(record.reads[2:], record.time, record.holds[0] - record.holds[1])


# CHARACTERISATION

def characterise(setup):
    """Run the sampler's decks at the setup's corner and fit a Sampler."""
    vdd = setup.vdd

    # FEEDTHROUGH: one sample, then the clock stopped in hold and a 1 GHz tone at the pins
    tone = run_deck(setup, "sampler_feedthrough", feedthrough_circuit(vdd),
                    "save v(clk) v(inp) v(inn) v(x1.hp) v(x1.hn) v(x1.trk)", 26e-9)
    time = vector(tone, "time")
    grid = np.arange(time[-1] - 10e-9, time[-1], 2e-12)
    gain, phase = feedthrough_fit(
        grid, np.interp(grid, time, vector(tone, "v(inp)") - vector(tone, "v(inn)")),
        np.interp(grid, time, vector(tone, "v(x1.hp)") - vector(tone, "v(x1.hn)")))

    # The one sample places the later decks' stimuli against TRK.
    falls = measure.crossings(time, vector(tone, "v(x1.trk)"), vdd / 2, rising=False)
    if falls.size != 1:
        raise ModelError(f"{falls.size} TRK falls in the feedthrough deck, one expected")
    first_fall = float(falls[0] - CLOCK_RISE - PERIOD / 2)

    # TRACK: steps late in track, after the discharge from the precharge level
    record = read_record(run_periods(setup, "sampler_steps", step_points(STEPS, first_fall), len(STEPS)), vdd)
    track_start, trk_fall, start_v = timing(record)
    age, fall = track_windows(record)
    settled = (age >= 0) & (record.time > fall - STEP_AHEAD - 0.05e-9)
    inside = age >= 0
    columns = {name: [] for name in ("pin", "hold", "current", "pin_slope", "hold_slope")}
    for pin, hold, current in zip(record.pins, record.holds, record.currents):
        columns["pin"].append(pin)
        columns["hold"].append(hold)
        columns["current"].append(current)
        columns["pin_slope"].append(np.gradient(pin, record.time))
        columns["hold_slope"].append(np.gradient(hold, record.time))
    both = {name: np.concatenate(values) for name, values in columns.items()}
    settled, inside, age = np.tile(settled, 2), np.tile(inside, 2), np.tile(age, 2)

    # The bootstrap capacitor draws from the pin while GATE rises, so C comes from the settled part.
    pin_f, chold_f, chold_slope = fit_capacitance(*(both[name][settled] for name in
                                                    ("current", "pin_slope", "hold_slope", "hold")), vdd)
    # CONDUCTANCE AND TURN-ON
    # every fourth point of the 1 ps grid is enough for the search
    sparse = np.flatnonzero(inside)[::4]
    hold = both["hold"][sparse]
    switch = (chold_f + chold_slope * (hold - vdd / 2)) * both["hold_slope"][sparse]
    conductance, (delay, tau, depth), rms = fit_conductance(
        both["pin"][sparse], both["pin"][sparse] - hold, switch, vdd, age=age[sparse],
        delays=np.linspace(0, 1.2e-9, 13), taus=np.geomspace(20e-12, 1.2e-9, 12), depths=(0.25, 0.5, 0.75, 1.0))

    sampler = Sampler(vdd=vdd, source_ohm=record.source_ohm, conductance=conductance,
                      chold_f=chold_f, chold_slope_f_per_v=chold_slope, track_start_s=track_start,
                      start_v=start_v, instant_s=trk_fall + 60e-12, instant_poly=np.zeros(1),
                      pedestal_poly=np.zeros(1), feedthrough_gain=gain, feedthrough_phase_rad=phase,
                      pin_f=pin_f, turn_on_s=delay, turn_on_tau_s=tau, turn_on_depth=depth,
                      fit_rms={"conductance_ua": 1e6 * rms})

    # INSTANT AND PEDESTAL: pairs of sine stretches through each level, rising and falling
    # The source is trimmed as the capture's is, so that the pins carry full scale.
    amplitude = FULL_SCALE / sampler.pin_gain(INPUT_HZ)
    pairs = [(amplitude * share, sign) for share in PAIR_SHARES for sign in (1, -1)]
    segments = read_record(run_periods(setup, "sampler_pairs", segment_points(pairs, sampler.instant_s, amplitude),
                                       len(pairs), largest_step=10e-12), vdd)
    levels, pedestals, curvatures = fit_instant_and_pedestal(sampler, segments, pairs, amplitude)

    # The still inputs of the step deck set the pedestal, and what the pairs show beyond it is
    # the RC model's own tracking error, which grows with the input's curvature.
    fit_static_pedestal(sampler, record, len(STEPS))
    fit_curvature(sampler, levels, pedestals, curvatures)
    return sampler


def fit_instant_and_pedestal(sampler, record, pairs, amplitude=FULL_SCALE):
    """Instant shift against level from rising and falling pairs with the model's RC in the loop.

    Returns each pair's level, the pedestal left at its instant and the source's x'' there.
    """
    source = record.differential_source()
    # the first rise starts the settling period, whose sample is read at the second
    reads = record.reads[2:len(pairs) + 2]
    if reads.size != len(pairs):
        raise ModelError(f"{reads.size} reads in the pair record, {len(pairs)} needed")
    held = np.interp(reads, record.time, record.holds[0] - record.holds[1]) - sampler.feedthrough(source, reads)
    nominal = reads - PERIOD / 2 + sampler.instant_s
    starts = reads - PERIOD + sampler.track_start_s
    time, positive, negative = sampler.track(source, starts, nominal + PAIR_WINDOW)
    trajectory = positive - negative

    levels, shifts, pedestals, weights = [], [], [], []
    for k in range(0, len(pairs), 2):
        (level, sign), (other_level, other_sign) = pairs[k], pairs[k + 1]
        if other_level != level or not sign > 0 > other_sign:
            raise ModelError("pairs must be a rising and a falling stretch through one level")
        window = time[k] >= nominal[k] - PAIR_WINDOW
        relative = time[k][window] - nominal[k]
        falling = np.interp(relative, time[k + 1] - nominal[k + 1], trajectory[k + 1])
        instant, pedestal = pair_instant(relative, trajectory[k][window], falling, held[k], held[k + 1])
        levels.append(level)
        shifts.append(instant)
        pedestals.append(pedestal)
        weights.append(sine_slope(level, amplitude))
    levels, shifts, pedestals, weights = map(np.array, (levels, shifts, pedestals, weights))
    sampler.instant_poly = fit_poly(levels, shifts, INSTANT_ORDER, weights / weights.max())
    sampler.fit_rms["instant_ps"] = 1e12 * float(np.sqrt(np.mean(
        (shifts - sampler.instant_shift(levels)) ** 2)))
    sampler.fit_rms["pairs"] = [(float(a), round(1e12 * float(b), 2), round(1e3 * float(c), 3))
                                for a, b, c in zip(levels, shifts, pedestals)]
    return levels, pedestals, sampler.curvature(source, nominal[::2])


def fit_static_pedestal(sampler, record, count):
    """Pedestal against level from the held values of still inputs, with the model's RC in the loop."""
    source = record.differential_source()
    reads = record.reads[2:count + 2]
    if reads.size != count:
        raise ModelError(f"{reads.size} reads in the step record, {count} needed")
    still = copy.copy(sampler)
    still.pedestal_poly, still.curvature_poly = np.zeros(1), np.zeros(1)
    levels = source(reads - PERIOD / 2 + sampler.instant_s)
    pedestals = held_values(record)[:count] - still.hold(source, reads, PERIOD)
    sampler.pedestal_poly = fit_poly(levels, pedestals, PEDESTAL_ORDER)
    sampler.fit_rms["still_mv"] = 1e3 * float(np.sqrt(np.mean((pedestals - sampler.pedestal(levels)) ** 2)))
    return sampler


def fit_curvature(sampler, levels, pedestals, curvatures):
    """c0 + c2 V_IN^2 of the pedestal that the pairs show beyond the still one, against x''."""
    excess = np.asarray(pedestals) - sampler.pedestal(levels)
    basis = np.column_stack([curvatures, curvatures * np.asarray(levels) ** 2])
    (first, second), *_ = np.linalg.lstsq(basis, excess, rcond=None)
    sampler.curvature_poly = np.array([first, 0.0, second])
    sampler.fit_rms["pairs_mv"] = 1e3 * float(np.sqrt(np.mean(
        (excess - sampler.tracking_correction(np.asarray(levels), curvatures)) ** 2)))
    return sampler


# CAPTURE

def capture_source(amplitude=FULL_SCALE, frequency=INPUT_HZ, phase=0.0):
    """The capture's differential Thevenin tone."""
    return lambda t: amplitude * np.sin(2 * math.pi * frequency * np.asarray(t) + phase)


def capture_reads(period=PERIOD, samples=post.SAMPLES, settling=post.SETTLING):
    """Read instants of the capture: the clock's rising crossings after the settling periods."""
    return CLOCK_RISE + period * np.arange(settling + 1, settling + samples + 1)


def sndr_hold(sampler, frequency=INPUT_HZ, amplitude=None):
    """SNDR of the held samples of the capture, with the source trimmed for full scale at the pins."""
    if amplitude is None:
        amplitude = FULL_SCALE / sampler.pin_gain(frequency)
    held = sampler.hold(capture_source(amplitude, frequency), capture_reads(), PERIOD)
    return measure.sndr_db(held, measure.alias_bin(post.CYCLES, post.SAMPLES)), held


def main():
    try:
        setup = Setup.from_environment()
        sampler = characterise(setup)
        sndr, _ = sndr_hold(sampler)
    except (ModelError, MeasureError) as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1
    for name, value in sampler.figures().items():
        print(f"{name} = {value:.6g}")
    for name, value in sampler.fit_rms.items():
        print(f"fit {name}: {value}", file=sys.stderr)
    print(f"sndr_hold_model_db = {sndr:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
