"""Sampler of BILT as a nonlinear RC, with its parameters fitted to block decks at one corner."""

import math
import sys
from dataclasses import dataclass, field

import numpy as np

from bilt import measure, post
from bilt.measure import MeasureError, vector
from model.spice import ModelError, Setup, simulate, tub_diode_fixes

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
    pin_f: float = 0.0                  # input-side junctions, from the same fit
    fit_rms: dict = field(default_factory=dict)

    # EQUATIONS

    def switch_conductance(self, pin, drop):
        """G(V_pin, V_DS) = sum g_ij (V_pin - VDD/2)^i d^j, with d held to the fitted range."""
        level = np.asarray(pin) - self.vdd / 2
        drop = np.clip(drop, -DROP_LIMIT, DROP_LIMIT)
        total = np.zeros(np.broadcast(level, drop).shape)
        for i in range(self.conductance.shape[0]):
            for j in range(self.conductance.shape[1]):
                total = total + self.conductance[i, j] * level ** i * drop ** j
        return np.maximum(total, 1e-6)

    def ron_ohm(self, pin, drop=0.0):
        return 1.0 / self.switch_conductance(pin, drop)

    def capacitance(self, hold):
        """C_H(V_H) = C0 + C1 (V_H - VDD/2)."""
        return self.chold_f + self.chold_slope_f_per_v * (np.asarray(hold) - self.vdd / 2)

    def switch_current(self, thevenin, hold, iterations=4):
        """Current into the hold node from a side whose source is thevenin behind R_s.

        i = G (V_pin - V_H) with V_pin = V_th - R_s i, solved by fixed-point iteration on G.
        """
        current = np.zeros(np.broadcast(thevenin, hold).shape)
        for _ in range(iterations):
            pin = thevenin - self.source_ohm * current
            conductance = self.switch_conductance(pin, pin - hold)
            current = conductance * (thevenin - hold) / (1 + self.source_ohm * conductance)
        return current

    def slopes(self, thevenin, pin, hold):
        """dV_pin/dt and dV_H/dt of one side.

        C_H(V_H) dV_H/dt = i and C_pin dV_pin/dt = (V_th - V_pin) / R_s - i, where C_pin is the
        bootstrap capacitor and wells that the input side carries in track. Without C_pin the pin
        follows the source drop at once, and its slope is returned as zero.
        """
        if self.pin_f > 0:
            current = self.switch_conductance(pin, pin - hold) * (pin - hold)
            pin_slope = (thevenin - pin - self.source_ohm * current) / (self.source_ohm * self.pin_f)
        else:
            current = self.switch_current(thevenin, hold)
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
                pin_first, hold_first = self.slopes(thevenin[:, k], pin, hold[:, k])
                pin_guess = pin + delta * pin_first
                hold_guess = hold[:, k] + delta * hold_first
                pin_second, hold_second = self.slopes(thevenin[:, k + 1], pin_guess, hold_guess)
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
        reads = np.atleast_1d(np.asarray(reads, dtype=float))
        if reads.size == 0 or not np.all(np.isfinite(reads)):
            raise ModelError("no read instants")
        instants, level = self.instants(source, reads, period)
        starts = reads - period + self.track_start_s
        _, positive, negative = self.track(source, starts, instants)
        return positive[:, -1] - negative[:, -1] + self.pedestal(level) + self.feedthrough(source, reads)

    def pin_gain(self, frequency, period=PERIOD):
        """Tone at the pins over the Thevenin tone, averaged over a period.

        In track the pin sees Y = jwC_pin + 1 / (R_on + 1 / jwC_H) behind R_s, linearised at
        mid-scale, and in hold the pin carries the source unloaded.
        """
        omega = 2 * math.pi * frequency
        share = (period / 2 + self.instant_s - self.track_start_s) / period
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
            "instant_ps": 1e12 * self.instant_s,
            **{f"instant_c{k}_ps": 1e12 * value for k, value in enumerate(self.instant_poly)},
            **{f"pedestal_k{k}_mv": 1e3 * value for k, value in enumerate(self.pedestal_poly)},
            "feedthrough_db": 20 * math.log10(max(self.feedthrough_gain, 1e-12)),
            "feedthrough_deg": math.degrees(self.feedthrough_phase_rad),
        }


# FITS

def fit_conductance(pin, drop, current, vdd, orders=CONDUCTANCE_ORDERS):
    """Least-squares g_ij of i = sum g_ij (V_pin - VDD/2)^i d^(j+1) over |d| within DROP_LIMIT."""
    pin, drop, current = (np.asarray(values, dtype=float).ravel() for values in (pin, drop, current))
    if not (pin.size == drop.size == current.size):
        raise ModelError("conductance fit needs equal numbers of levels, drops and currents")
    keep = np.abs(drop) <= DROP_LIMIT
    level, drop, current = pin[keep] - vdd / 2, drop[keep], current[keep]
    terms = [(i, j) for i in range(orders[0] + 1) for j in range(orders[1] + 1)]
    if level.size < 4 * len(terms):
        raise ModelError(f"conductance fit needs at least {4 * len(terms)} points, has {level.size}")
    basis = np.column_stack([level ** i * drop ** (j + 1) for i, j in terms])
    solution, *_ = np.linalg.lstsq(basis, current, rcond=None)
    conductance = np.zeros((orders[0] + 1, orders[1] + 1))
    for (i, j), value in zip(terms, solution):
        conductance[i, j] = value
    residual = current - basis @ solution
    return conductance, float(np.sqrt(np.mean(residual ** 2)))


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
    """Instant at which two model trajectories, of a rising and a falling ramp through the same
    level, differ by as much as their held values do, and the pedestal left at that instant.

    rising and falling are the model's differential hold voltages on the grid time (no
    pedestal); the held values are the transistors'. Returns (instant, pedestal).
    """
    time, rising, falling = (np.asarray(values, dtype=float) for values in (time, rising, falling))
    gap = rising - falling
    target = held_rising - held_falling
    if not np.all(np.diff(time) > 0) or gap.shape != time.shape:
        raise ModelError("pair fit needs trajectories on one increasing time grid")
    if not np.all(np.diff(gap) > -1e-6 * max(np.ptp(gap), 1e-12)):
        raise ModelError("the rising ramp does not pull ahead of the falling one: slopes swapped")
    if not gap[0] <= target <= gap[-1]:
        raise ModelError(f"held difference {target:.4g} V outside the ramps' span "
                         f"{gap[0]:.4g} to {gap[-1]:.4g} V")
    instant = float(np.interp(target, gap, time))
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
"""


SAVES = "save v(clk) v(sp) v(sn) v(inp) v(inn) v(vcmt) v(x1.hp) v(x1.hn) v(x1.trk)"
CLOCK_RISE = 0.55e-9              # first VDD/2 crossing of the bench clock
STEPS = ((-0.8, 0.8), (0.8, -0.8), (-0.4, 0.4), (0.4, -0.4), (0.0, 0.8), (0.0, -0.8),
         (0.8, 0.0), (-0.8, 0.0), (-0.6, 0.2), (0.6, -0.2))
STEP_LEAD = 0.9e-9                # step starts this long before the clock falls
STEP_RISE = 0.33e-9               # 2.4 V/ns a side for a full-scale step
RAMP_LEVELS = (-0.7, -0.5, -0.3, -0.1, 0.0, 0.1, 0.3, 0.5, 0.7)
RAMP_REACH = 0.35e-9


def clock_rise(k):
    return CLOCK_RISE + k * PERIOD


def step_points(steps):
    """Per period: move to the first level during PRE, then step to the second late in track."""
    points = [(0.0, 0.0)]
    for k, (first, second) in enumerate(steps, start=1):
        fall = clock_rise(k) + PERIOD / 2
        points += [(clock_rise(k) + 0.2e-9, points[-1][1]), (clock_rise(k) + 1.0e-9, first),
                   (fall - STEP_LEAD, first), (fall - STEP_LEAD + STEP_RISE, second)]
    return points


def ramp_slope(level):
    """Slope of the full-scale 0.95 GHz sine as it passes level, V/s."""
    return 2 * math.pi * INPUT_HZ * math.sqrt(max(FULL_SCALE ** 2 - level ** 2, 0.0))


def ramp_points(ramps, instant):
    """Per period: a ramp of the given slope through the level at the nominal instant, flat
    outside and kept within full scale."""
    points = [(0.0, 0.0)]
    for k, (level, slope) in enumerate(ramps, start=1):
        centre = clock_rise(k) + PERIOD / 2 + instant
        sign = math.copysign(1.0, slope)
        before = min(RAMP_REACH, (FULL_SCALE + sign * level) / abs(slope))
        after = min(RAMP_REACH, (FULL_SCALE - sign * level) / abs(slope))
        start = level - slope * before
        points += [(clock_rise(k) + 0.2e-9, points[-1][1]), (clock_rise(k) + 1.0e-9, start),
                   (centre - before, start), (centre + after, level + slope * after)]
    return points


def run_periods(setup, name, points, periods):
    stop = clock_rise(periods + 1) + 0.2e-9
    commands = f"""{tub_diode_fixes("x1.xcore")}
{SAVES}
tran 5p {stop:.6e} 0 5p
write {name}.raw"""
    return simulate(setup, name, bench_circuit(setup.vdd, points), commands)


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
"""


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


def track_windows(record, skip=0.6e-9, margin=0.1e-9):
    """Mask of the settled part of each track: from skip after TRK rises to margin before it falls."""
    mask = np.zeros(record.time.shape, dtype=bool)
    for rise in record.trk_rises:
        later = record.trk_falls[record.trk_falls > rise]
        if later.size:
            mask |= (record.time > rise + skip) & (record.time < later[0] - margin)
    if not mask.any():
        raise ModelError("no track phase in the record")
    return mask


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

    # TRACK: conductance and capacitance from steps in track
    steps = run_periods(setup, "sampler_steps", step_points(STEPS), len(STEPS))
    record = read_record(steps, vdd)
    track_start, trk_fall, start_v = timing(record)
    mask = track_windows(record)
    pins, holds, currents, pin_slopes, hold_slopes = [], [], [], [], []
    for pin, hold, current in zip(record.pins, record.holds, record.currents):
        pins.append(pin[mask])
        holds.append(hold[mask])
        currents.append(current[mask])
        pin_slopes.append(np.gradient(pin, record.time)[mask])
        hold_slopes.append(np.gradient(hold, record.time)[mask])
    pins, holds, currents, pin_slopes, hold_slopes = map(np.concatenate,
                                                         (pins, holds, currents, pin_slopes, hold_slopes))
    pin_f, chold_f, chold_slope = fit_capacitance(currents, pin_slopes, hold_slopes, holds, vdd)
    switch = (chold_f + chold_slope * (holds - vdd / 2)) * hold_slopes
    conductance, rms = fit_conductance(pins, pins - holds, switch, vdd)

    sampler = Sampler(vdd=vdd, source_ohm=record.source_ohm, conductance=conductance,
                      chold_f=chold_f, chold_slope_f_per_v=chold_slope, track_start_s=track_start,
                      start_v=start_v, instant_s=trk_fall + 60e-12, instant_poly=np.zeros(1),
                      pedestal_poly=np.zeros(1), feedthrough_gain=0.0, feedthrough_phase_rad=0.0,
                      pin_f=pin_f, fit_rms={"conductance_ua": 1e6 * rms})

    # FEEDTHROUGH: the clock stopped in hold and a 1 GHz tone at the pins
    commands = f"""{tub_diode_fixes("x1.xcore")}
save v(inp) v(inn) v(x1.hp) v(x1.hn)
tran 5p 26n 0 5p
write sampler_feedthrough.raw"""
    tone = simulate(setup, "sampler_feedthrough", feedthrough_circuit(vdd), commands)
    time = vector(tone, "time")
    grid = np.arange(time[-1] - 10e-9, time[-1], 2e-12)
    sampler.feedthrough_gain, sampler.feedthrough_phase_rad = feedthrough_fit(
        grid, np.interp(grid, time, vector(tone, "v(inp)") - vector(tone, "v(inn)")),
        np.interp(grid, time, vector(tone, "v(x1.hp)") - vector(tone, "v(x1.hn)")))

    # INSTANT AND PEDESTAL: ramp pairs through each level at a full-scale sine's slope
    ramps = [(level, sign * ramp_slope(level)) for level in RAMP_LEVELS for sign in (1, -1)]
    ramp_vectors = run_periods(setup, "sampler_ramps", ramp_points(ramps, sampler.instant_s), len(ramps))
    fit_instant_and_pedestal(sampler, read_record(ramp_vectors, vdd), ramps)

    # CHECK: the step deck's held values, which no fit above has seen at the instant
    reads = record.reads[2:len(STEPS) + 2]
    error = sampler.hold(record.differential_source(), reads, PERIOD) - held_values(record)[:len(STEPS)]
    sampler.fit_rms["steps_error_mv"] = [round(1e3 * float(value), 3) for value in error]
    return sampler


def fit_instant_and_pedestal(sampler, record, ramps):
    """Instant shift and pedestal against level, from ramp pairs with the model's RC in the loop."""
    source = record.differential_source()
    # the first rise starts the settling period, whose sample is read at the second
    reads = record.reads[2:len(ramps) + 2]
    if reads.size != len(ramps):
        raise ModelError(f"{reads.size} reads in the ramp record, {len(ramps)} needed")
    held = np.interp(reads, record.time, record.holds[0] - record.holds[1]) - sampler.feedthrough(source, reads)
    nominal = reads - PERIOD / 2 + sampler.instant_s
    starts = reads - PERIOD + sampler.track_start_s
    time, positive, negative = sampler.track(source, starts, nominal + RAMP_REACH)
    trajectory = positive - negative

    levels, shifts, pedestals, weights = [], [], [], []
    for k in range(0, len(ramps), 2):
        (level, slope), (other_level, other_slope) = ramps[k], ramps[k + 1]
        if other_level != level or not slope > 0 > other_slope:
            raise ModelError("ramps must come in rising and falling pairs through one level")
        window = (time[k] >= nominal[k] - RAMP_REACH) & (time[k] <= nominal[k] + RAMP_REACH)
        offset = time[k + 1][0] - time[k][0]
        rising = trajectory[k][window]
        falling = np.interp(time[k][window] + offset, time[k + 1], trajectory[k + 1])
        instant, pedestal = pair_instant(time[k][window] - nominal[k], rising, falling, held[k], held[k + 1])
        levels.append(level)
        shifts.append(instant)
        pedestals.append(pedestal)
        weights.append(slope)
    levels, shifts, pedestals, weights = map(np.array, (levels, shifts, pedestals, weights))
    sampler.instant_poly = fit_poly(levels, shifts, INSTANT_ORDER, weights / weights.max())
    sampler.pedestal_poly = fit_poly(levels, pedestals, PEDESTAL_ORDER)
    sampler.fit_rms["instant_ps"] = 1e12 * float(np.sqrt(np.mean(
        (shifts - sampler.instant_shift(levels)) ** 2)))
    sampler.fit_rms["pedestal_mv"] = 1e3 * float(np.sqrt(np.mean(
        (pedestals - sampler.pedestal(levels)) ** 2)))
    sampler.fit_rms["pairs"] = [(float(a), 1e12 * float(b), 1e3 * float(c))
                                for a, b, c in zip(levels, shifts, pedestals)]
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
