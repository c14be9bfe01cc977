"""The buffer: static transfer, closed-loop dynamics, slew, divider residue and supply coupling."""

import math
import sys
from dataclasses import dataclass, field, replace

import numpy as np

from bilt import measure
from bilt.measure import MeasureError
from model.spice import CLOCK_STATE, CORE_STATE, ModelError, Setup, simulate, tub_diode_fixes

# BENCH CLOCK
INPUT_HZ = 0.95e9
PERIOD = 641 / (64 * INPUT_HZ)               # 10.5428 ns, the capture's clock
CLOCK_DELAY = 0.5e-9

# DECK PLANS
LEVELS = (0.0, 0.6, -0.6, -0.6, 0.6, 0.3)
SETTLED_PERIOD = 40e-9                       # a hold long enough for the divider doublet to settle
SETTLED_LEVELS = (0.0, 0.8, -0.8, 0.6, -0.6, 0.4, -0.4, 0.2, -0.2, 0.7, -0.7, 0.0)
TRACK_CYCLES = 10 + 3 / 16                   # input cycles a period in the sampled-sine deck: 16 phases
TRACK_AMPLITUDE = 0.7                        # differential, at the hold nodes
TRACK_SAMPLES = 16
TRACK_SETTLING = 3
STEP_SPAN = 1.6                              # full-scale step for the slew
AC_BAND = (3e5, 1.5e9)                       # the fit's band; the A dividers' DC copies act below it
FREQUENCY_SCALE = 1e8                        # s is taken in units of 2 pi x 100 MHz
ZEROS, POLES = 2, 4
RIPPLE_HZ = 10e6
SUPPLY_LEVELS = (-0.4, 0.0, 0.4)
HD3_AMPLITUDE = 0.8                          # full scale, for the printed HD3
PASSES = 3                                   # record repeats before the outputs are kept


# HOLD BENCH
# The buffer and its reference, each hold node a level behind 100 ohm with its hold capacitor,
# loaded as in bilt_top. In a static hold the capacitive A dividers have no DC path, so noiseless
# resistive copies in the same ratio set their operating point, as in the ports bench.
BUFFER = """
.param level=0 hold_ac=0 supply_ac=0
vsup vsrc 0 dc {vdd} ac {supply_ac}
rsup vsrc vdd 0.5
xbias nb pb vdd 0 bilt_bias
xdut hp hn outp outn outp outn vcm pre preb nb pb vdd 0 bilt_fdda
vcms cms 0 {vdd/2}
rvcm cms vcm 100k
cvcm vcm 0 2.5p
chp hp 0 0.75p
chn hn 0 0.75p
cwhp hp 0 8f
cwhn hn 0 8f
clp outp 0 0.5p
cln outn 0 0.5p
cwop outp 0 10f
cwon outn 0 10f
"""

# A-port divider nodes held at their hold-phase levels by silent resistive copies of the dividers
DIVIDER_COPIES = """
rnap1 hp xdut.nap 100meg noisy=0
rnap2 xdut.nap vdd 100meg noisy=0
rnan1 hn xdut.nan 100meg noisy=0
rnan2 xdut.nan vdd 100meg noisy=0
rpap1 hp xdut.pap 100meg noisy=0
rpap2 xdut.pap 0 50meg noisy=0
rpan1 hn xdut.pan 100meg noisy=0
rpan2 xdut.pan 0 50meg noisy=0
"""

STATIC_HOLD = """
vpre pre 0 0
vpreb preb 0 {vdd}
vlev lev 0 dc {level} ac {hold_ac}
ehp hps cms lev 0 0.5
ehn hns cms lev 0 -0.5
rhp hps hp 100 noisy=0
rhn hns hn 100 noisy=0
""" + DIVIDER_COPIES


# OPERATING POINT
# ngspice's gmin stepping fails on the buffer at the cold corners before true gmin stepping
# recovers, and the runner takes the warning for a failure. A transient operating point of
# 5 us gives the same point within 1 mV, with the slow common-mode trim settled.
OPERATING_POINT = "optran 0 0 0 1n 5u 0"

# The reference's running state, as a hint for the clocked decks.
BIAS_STATE = ".nodeset v(NB)=0.82 v(PB)={vdd-1.2}"


def hold_bench(level=0.0, hold_ac=0, supply_ac=0, level_source=None):
    bench = (BUFFER + STATIC_HOLD).replace(".param level=0 hold_ac=0 supply_ac=0",
                                           f".param level={level} hold_ac={hold_ac} supply_ac={supply_ac}")
    if level_source:
        bench = bench.replace("vlev lev 0 dc {level} ac {hold_ac}", level_source)
    return bench


# FITS

def fit_polynomial(inputs, outputs):
    """Settled transfer y = G (offset + x + c2 x^2 + c3 x^3 + c5 x^5): (G, offset, c2, c3, c5)."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.ndim != 1 or inputs.size < 6:
        raise ModelError("settled transfer: inputs and outputs must be equal in number, at least 6")
    if np.unique(np.round(inputs, 3)).size < 5:
        raise ModelError("settled transfer: fewer than 5 distinct levels")
    basis = np.column_stack([np.ones_like(inputs), inputs, inputs ** 2, inputs ** 3, inputs ** 5])
    (constant, gain, quadratic, cubic, quintic), *_ = np.linalg.lstsq(basis, outputs, rcond=None)
    if gain <= 0:
        raise ModelError(f"settled transfer: slope {gain:.4g} is not positive")
    return gain, constant / gain, quadratic / gain, cubic / gain, quintic / gain


def split_doublet(numerator, denominator):
    """Split H(s) into its lowest pole and zero, the divider doublet, and the rest F(s) with F(0) = 1.

    Returns (low_gain, high_gain, doublet_pole_hz, fast_numerator, fast_denominator), where
    H = (G_hf + (G_lo - G_hf) / (1 + s / p)) F.
    """
    zeros = roots_hz(numerator)
    poles = roots_hz(denominator)
    zero = zeros[np.argmin(np.abs(zeros))]
    pole = poles[np.argmin(np.abs(poles))]
    if abs(zero.imag) > 1e-6 * abs(zero) or abs(pole.imag) > 1e-6 * abs(pole) or zero.real >= 0 or pole.real >= 0:
        raise ModelError("closed loop: the lowest pole and zero are not a real left-half-plane doublet")
    low_gain = float(np.real(numerator[0] / denominator[0]))
    high_gain = low_gain * pole.real / zero.real
    rest_zeros = np.delete(zeros, np.argmin(np.abs(zeros)))
    rest_poles = np.delete(poles, np.argmin(np.abs(poles)))
    fast_numerator = np.real(np.atleast_1d(np.poly(rest_zeros / FREQUENCY_SCALE))[::-1])
    fast_denominator = np.real(np.atleast_1d(np.poly(rest_poles / FREQUENCY_SCALE))[::-1])
    fast_numerator = fast_numerator / fast_numerator[0]
    fast_denominator = fast_denominator / fast_denominator[0]
    return low_gain, high_gain, float(-pole.real), tuple(fast_numerator), tuple(fast_denominator)


def fit_rational(frequency, response, zeros=ZEROS, poles=POLES, iterations=12):
    """Sanathanan-Koerner fit of H(s) = (b0 + b1 s + ...) / (1 + a1 s + ...), s in FREQUENCY_SCALE units.

    Returns (numerator, denominator), both lowest power first.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < 2 * (zeros + poles + 1):
        raise ModelError(f"ac response: {frequency.size} points, at least {2 * (zeros + poles + 1)} needed")
    if not np.all(np.isfinite(response)):
        raise ModelError("ac response holds non-finite values")
    s = 1j * frequency / FREQUENCY_SCALE
    weight = np.ones(frequency.size)
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.column_stack(columns) * weight[:, None]
        target = response * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1 / np.abs(np.polyval(denominator[::-1], s))
    return tuple(numerator), tuple(denominator)


def rational_response(numerator, denominator, frequency):
    s = 1j * np.asarray(frequency, dtype=float) / FREQUENCY_SCALE
    return np.polyval(np.asarray(numerator)[::-1], s) / np.polyval(np.asarray(denominator)[::-1], s)


def roots_hz(coefficients):
    """Roots of a polynomial in FREQUENCY_SCALE units of s, as s / 2 pi in Hz."""
    return np.roots(np.asarray(coefficients)[::-1]) * FREQUENCY_SCALE


def fit_slew(time, output):
    """Largest |dV/dt| of a step response, in V/s."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.size < 3 or time.shape != output.shape:
        raise ModelError("step response: time and output must be equal in number, at least 3")
    slope = np.diff(output) / np.diff(time)
    return float(np.max(np.abs(slope)))


def fit_residue(held, divider):
    """Residue r of divider = k (h[n] + r h[n-1]) + c over a record in acquisition order, first read dropped."""
    held = np.asarray(held, dtype=float)
    divider = np.asarray(divider, dtype=float)
    if held.shape != divider.shape or held.size < 4:
        raise ModelError("residue: held and divider levels must be equal in number, at least 4")
    basis = np.column_stack([np.ones(held.size - 1), held[1:], held[:-1]])
    if np.linalg.matrix_rank(basis) < 3:
        raise ModelError("residue: the held levels do not separate a sample from its predecessor")
    (_, gain, previous), *_ = np.linalg.lstsq(basis, divider[1:], rcond=None)
    if gain == 0:
        raise ModelError("residue: the divider does not follow the held level")
    return previous / gain


def fit_settling_cubic(kept, residual):
    """Cubic c of residual = a + b u[n] + d u[n-1] + c u[n]^3 over a coherent record; the linear
    terms are fitted alongside so that a gain or memory error does not leak into c."""
    kept = np.asarray(kept, dtype=float)
    residual = np.asarray(residual, dtype=float)
    if kept.shape != residual.shape or kept.size < 8:
        raise ModelError("settling fit: held levels and residuals must be equal in number, at least 8")
    if not np.all(np.isfinite(residual)):
        raise ModelError("settling fit: residuals hold non-finite values")
    basis = np.column_stack([np.ones_like(kept), kept, np.roll(kept, 1), kept ** 3])
    if np.linalg.matrix_rank(basis) < 4:
        raise ModelError("settling fit: the held levels do not separate a cubic")
    coefficients, *_ = np.linalg.lstsq(basis, residual, rcond=None)
    return float(coefficients[3])


# LINEAR DYNAMICS

def expm(matrix, terms=24):
    """exp(M) by scaling, a Taylor series and squaring."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.5 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, terms):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


@dataclass
class StateSpace:
    """x' = A x + B u, y = C x + D u, time in seconds, u a vector of inputs held over each step."""
    a: np.ndarray
    b: np.ndarray
    c: np.ndarray
    d: np.ndarray
    _exponentials: dict = field(default_factory=dict, repr=False)

    @classmethod
    def from_rational(cls, numerator, denominator):
        """Controllable canonical form of one-input H(s), s in FREQUENCY_SCALE units."""
        denominator = np.asarray(denominator, dtype=float)
        order = denominator.size - 1
        lead = denominator[-1]
        if order < 1 or lead == 0 or len(numerator) > order + 1:
            raise ModelError("dynamics: need a proper transfer function of order 1 or more")
        monic = denominator / lead
        padded = np.zeros(order + 1)
        padded[:len(numerator)] = np.asarray(numerator, dtype=float) / lead
        scale = 2 * math.pi * FREQUENCY_SCALE
        a = np.zeros((order, order))
        a[:-1, 1:] = np.eye(order - 1)
        a[-1, :] = -monic[:order]
        b = np.zeros((order, 1))
        b[-1, 0] = 1.0
        d = padded[order]
        c = padded[:order] - d * monic[:order]
        return cls(a * scale, b * scale, c, np.array([d]))

    def advance(self, state, inputs, duration):
        """State after inputs held over duration (exact for a zero-order hold)."""
        if duration <= 0:
            return state
        exponential = self._exponentials.get(duration)
        if exponential is None:
            size, count = self.b.shape
            block = np.zeros((size + count, size + count))
            block[:size, :size] = self.a * duration
            block[:size, size:] = self.b * duration
            exponential = self._exponentials[duration] = expm(block)
        size = len(state)
        return exponential[:size, :size] @ state + exponential[:size, size:] @ np.atleast_1d(inputs)

    def output(self, state, inputs):
        return float(self.c @ state + self.d @ np.atleast_1d(inputs))

    def dc_gain(self):
        return self.d - self.c @ np.linalg.solve(self.a, self.b)


# THE BUFFER

@dataclass
class Buffer:
    """The buffer's equations at one corner, every parameter from its block decks."""
    offset: float                  # settled transfer P, normalised to unit slope, V
    quadratic: float               # 1/V
    cubic: float                   # 1/V^2
    quintic: float                 # 1/V^4
    low_gain: float                # G_lo, settled gain with the B dividers resistive
    high_gain: float               # G_hf, above the divider doublet
    doublet_hz: float              # the doublet's pole
    fast_numerator: tuple          # F(s), F(0) = 1, s in FREQUENCY_SCALE units
    fast_denominator: tuple
    slew: float                    # V/s at the differential output
    settling_cubic: float          # large-signal settling at the read, V/V^3 of held level
    residue: float                 # share of the previous held level that the A dividers keep
    supply_gain: float             # differential output per volt of VDD at 10 MHz, zero level
    supply_slope: float            # change of that gain per volt of held level
    sample_delay: float            # CLK falling to TRK falling, s
    precharge_delay: float         # CLK rising (the read) to PRE rising, s
    track_delay: float             # CLK rising to TRK rising, s

    def static(self, value):
        """P(x) = offset + x + c2 x^2 + c3 x^3 + c5 x^5."""
        x = np.asarray(value, dtype=float)
        return self.offset + x + self.quadratic * x ** 2 + self.cubic * x ** 3 + self.quintic * x ** 5

    def kept(self, held):
        """u[n] = h[n] + r h[n-1], the previous of the first being the last."""
        held = np.asarray(held, dtype=float)
        return held + self.residue * np.roll(held, 1)

    def hold_time(self, period=PERIOD):
        """From the sampling instant (TRK falling) to the read (CLK rising): T/2 - delay."""
        return period / 2 - self.sample_delay

    def slow_drive(self, level):
        """w = G_lo P(u) - G_hf u: what reaches the output only through the doublet's pole."""
        return self.low_gain * self.static(level) - self.high_gain * level

    def dynamics(self):
        """y = F{G_hf u + z}, z' = 2 pi p (w - z), with inputs (u, w).

        Above the doublet the B dividers are capacitive like the A dividers and cancel their
        nonlinearity, so only the slow path carries P.
        """
        fast = StateSpace.from_rational(self.fast_numerator, self.fast_denominator)
        size = len(fast.c)
        rate = 2 * math.pi * self.doublet_hz
        a = np.zeros((size + 1, size + 1))
        a[0, 0] = -rate
        a[1:, 1:] = fast.a
        a[1:, 0] = fast.b[:, 0]
        b = np.zeros((size + 1, 2))
        b[0, 1] = rate
        b[1:, 0] = fast.b[:, 0] * self.high_gain
        c = np.concatenate([[fast.d[0]], fast.c])
        d = np.array([fast.d[0] * self.high_gain, 0.0])
        return StateSpace(a, b, c, d)

    def slew_bound(self, start, read, hold):
        """The read no farther from the hold's starting output than SR x hold.

        The sampled-sine deck shows no slewing loss at the reads at any corner, so the slew rate
        enters only as this bound, which a much shorter hold would reach.
        """
        reach = self.slew * hold
        return start + max(-reach, min(reach, read - start))

    def settle(self, levels, period=PERIOD, track=None, periodic=True):
        """Outputs at the reads, the dynamics driven period by period by the level from the
        sampling instant to PRE, nothing through PRE while the A dividers sit at their reset
        levels, and the track level until the next sampling instant. A periodic record repeats
        PASSES times, so it starts from its own periodic state; otherwise it starts at rest.
        """
        levels = np.asarray(levels, dtype=float)
        track = np.zeros_like(levels) if track is None else np.asarray(track, dtype=float)
        system = self.dynamics()
        hold = self.hold_time(period)
        reset = self.track_delay - self.precharge_delay
        rest = period - hold - self.track_delay
        if min(hold, self.precharge_delay, reset, rest) <= 0:
            raise ModelError(f"clock plan does not fit a {period * 1e9:.3f} ns period")
        drive = np.column_stack([levels, self.slow_drive(levels)])
        idle = np.array([0.0, self.slow_drive(0.0)])
        tracking = np.column_stack([track, self.slow_drive(track)])
        state = np.zeros(len(system.c))
        outputs = np.zeros_like(levels)
        for _ in range(PASSES if periodic else 1):
            for index in range(levels.size):
                start = system.output(state, tracking[index])
                state = system.advance(state, drive[index], hold)
                outputs[index] = self.slew_bound(start, system.output(state, drive[index]), hold)
                state = system.advance(state, drive[index], self.precharge_delay)
                state = system.advance(state, idle, reset)
                state = system.advance(state, tracking[(index + 1) % levels.size], rest)
        return outputs

    def read_gain(self, period=PERIOD):
        """Output at the read per volt of a small held level that repeats every period, nothing in track."""
        level = 1e-3
        return float(np.mean(self.settle(np.full(4, level), period) - self.settle(np.zeros(4), period)) / level)

    def supply(self, held, ripple):
        """Differential output from VDD ripple at the reads: (g0 + g1 h) v."""
        return (self.supply_gain + self.supply_slope * np.asarray(held, dtype=float)) * np.asarray(ripple)

    def output(self, held, supply=None, period=PERIOD, track=None):
        """Differential outputs at the reads for held values HP - HN in acquisition order.

        track, when given, is the mean of HP - HN over the track phase before each sample; the
        buffer follows the hold nodes through track, and the doublet remembers that.
        """
        held = np.asarray(held, dtype=float)
        if held.ndim != 1 or held.size < 2:
            raise ModelError("held values: need a record of at least 2 samples")
        if not np.all(np.isfinite(held)):
            raise ModelError("held values hold non-finite numbers")
        if track is not None and np.shape(track) != held.shape:
            raise ModelError("track levels: need one for each held value")
        kept = self.kept(held)
        result = self.settle(kept, period, track) + self.settling_cubic * kept ** 3
        if supply is not None:
            result = result + self.supply(held, supply)
        return result

    def figures(self):
        """Named figures for the sign-off's table."""
        figures = {"gain": self.low_gain, "gain_high": self.high_gain, "offset_mv": 1000 * self.offset * self.low_gain,
                   "hd3_dbc": hd3_dbc(self.cubic, self.quintic, HD3_AMPLITUDE), "doublet_mhz": self.doublet_hz / 1e6}
        for index, pole in enumerate(sorted(roots_hz(self.fast_denominator), key=abs)):
            figures[f"pole{index + 1}_mhz"] = abs(pole) / 1e6
        for index, zero in enumerate(sorted(roots_hz(self.fast_numerator), key=abs)):
            figures[f"zero{index + 1}_mhz"] = abs(zero) / 1e6
        figures.update({
            "slew_v_per_ns": self.slew * 1e-9,
            "settling_cubic": self.settling_cubic,
            "residue": self.residue,
            "supply_gain_db": 20 * math.log10(max(abs(self.supply_gain), 1e-12)),
            "supply_slope_db": 20 * math.log10(max(abs(self.supply_slope), 1e-12)),
            "hold_ns": self.hold_time() * 1e9,
        })
        return figures


def hd3_dbc(cubic, quintic, amplitude):
    """Third harmonic of x + c3 x^3 + c5 x^5 for a sine of the given amplitude, in dBc."""
    third = cubic * amplitude ** 3 / 4 + quintic * 5 * amplitude ** 5 / 16
    first = amplitude + cubic * 3 * amplitude ** 3 / 4 + quintic * 5 * amplitude ** 5 / 8
    return 20 * math.log10(max(abs(third / first), 1e-12))


# DECKS

def closed_loop(setup):
    """Closed-loop response (OUTP - OUTN) / (HP - HN) in hold: (frequency, response)."""
    vectors = simulate(setup, "buffer_ac", hold_bench(hold_ac=1), f"""
{OPERATING_POINT}
ac dec 20 1e4 3e9
let response = (v(outp)-v(outn))/(v(hp)-v(hn))
write buffer_ac.raw response
""", top=False)
    return _vector(vectors, "frequency").real, _vector(vectors, "response")


def supply_coupling(setup):
    """Differential output per volt of VDD at RIPPLE_HZ, at each of SUPPLY_LEVELS."""
    gains = []
    for index, level in enumerate(SUPPLY_LEVELS):
        name = f"buffer_supply{index}"
        vectors = simulate(setup, name, hold_bench(level=level, supply_ac=1), f"""
{OPERATING_POINT}
ac lin 1 {RIPPLE_HZ} {RIPPLE_HZ}
let coupling = v(outp)-v(outn)
write {name}.raw coupling
""", top=False)
        gains.append(complex(_vector(vectors, "coupling")[0]))
    return np.array(gains)


STEP_SOURCES = "vlev lev 0 pwl(0 LOW 5n LOW 5.1n HIGH)"


def step_response(setup, span):
    """Output for a held step of span volts differential, rising, in hold: (time, output)."""
    name = f"buffer_step{int(round(span * 1000))}"
    vectors = simulate(setup, name, hold_bench(level_source=STEP_SOURCES.replace("LOW", f"{-span / 2}")
                                                 .replace("HIGH", f"{span / 2}")), f"""
{OPERATING_POINT}
tran 5p 15n 0 5p
write {name}.raw v(outp) v(outn)
""", top=False)
    time = _vector(vectors, "time").real
    keep = time >= 5e-9
    return time[keep], _difference(vectors, "outp", "outn")[keep]


def settled_transfer(setup):
    """Settled transfer with the A dividers reset by the clock generator's PRE and PREB.

    The bench clock runs at SETTLED_PERIOD. Each hold node is taken to VDD around the precharge,
    which ends within 4 ns of the CLK rise at every corner, and then to the period's level, and the output is read at the next CLK rise. Returns the
    held levels and the outputs at the reads. 10 Gohm keepers to the reset levels give the
    divider nodes an operating point and move them by well under 0.1 % in a period.
    """
    def plan(sign):
        points = ["0 {vdd}"]
        for index, level in enumerate(SETTLED_LEVELS):
            start = CLOCK_DELAY + index * SETTLED_PERIOD
            side = f"{{vdd/2+({sign * level / 2})}}"
            points.append(f"{start + 0.2e-9:.6g} {{vdd}} {start + 6e-9:.6g} {{vdd}} {start + 6.1e-9:.6g} {side}"
                          f" {start + SETTLED_PERIOD + 0.1e-9:.6g} {side}")
        return " ".join(points)

    circuit = driven_buffer(SETTLED_PERIOD, plan(1), plan(-1))
    stop = CLOCK_DELAY + len(SETTLED_LEVELS) * SETTLED_PERIOD + 0.2e-9
    vectors = simulate(setup, "buffer_settled", circuit, f"""
{OPERATING_POINT}
save v(clk) v(hp) v(hn) v(outp) v(outn)
tran 20p {stop:.5g} 0 100p
write buffer_settled.raw
""", top=False)
    time = _vector(vectors, "time").real
    reads = measure.crossings(time, np.real(_vector(vectors, "v(clk)")), setup.vdd / 2, rising=True)
    if reads.size < len(SETTLED_LEVELS) + 1:
        raise ModelError(f"settled transfer: {reads.size} reads, {len(SETTLED_LEVELS) + 1} needed")
    reads = reads[1:len(SETTLED_LEVELS) + 1]
    return (measure.sample(time, _difference(vectors, "hp", "hn"), reads),
            measure.sample(time, _difference(vectors, "outp", "outn"), reads))


def driven_buffer(period, positive, negative):
    """The buffer with its clock generator, each hold node driven through 100 ohm by a PWL.

    The A dividers keep their hold-phase levels through 10 Gohm, because their only DC path is an
    off reset switch.
    """
    return BUFFER + f"""
VCK ck 0 pulse(0 {{vdd}} {CLOCK_DELAY} 100p 100p {period / 2 - 100e-12} {period})
RCK ck clk 50
XCLK clk trk trkb blk blkb bgnd pre preb vdd 0 bilt_clkgen
vhp hps 0 pwl({positive})
vhn hns 0 pwl({negative})
rhp hps hp 100
rhn hns hn 100
rkeepnp xdut.nap vdd 10g
rkeepnn xdut.nan vdd 10g
rkeeppp xdut.pap xdut.tap 10g
rkeeppn xdut.pan xdut.tap 10g
""" + BIAS_STATE.replace("NB", "nb").replace("PB", "pb") + CLOCK_STATE.replace("x1.", "")


def sampled_sine(setup, buffer):
    """The buffer driven as the sampler drives it: each hold node at VDD through the precharge,
    a sine near 0.95 GHz through track, and the sine's value at the sampling instant through hold.

    The clock generator sets PRE and PREB from the bench clock, and the hold-node waveform follows
    the buffer's clock plan. Returns held levels, track means and outputs at TRACK_SAMPLES reads
    after TRACK_SETTLING periods.
    """
    frequency = TRACK_CYCLES / PERIOD
    step = 20e-12

    def wave(sign):
        points = ["0 {vdd}"]
        for index in range(TRACK_SAMPLES + TRACK_SETTLING):
            rise = CLOCK_DELAY + index * PERIOD
            track = rise + buffer.track_delay
            sample = rise + PERIOD / 2 + buffer.sample_delay
            held = f"{{vdd/2+({sign * TRACK_AMPLITUDE / 2 * math.sin(2 * math.pi * frequency * sample):.6g})}}"
            points.append(f"{rise + 0.1e-9:.6g} {{vdd}} {track:.6g} {{vdd}}")
            for instant in np.arange(track + step, sample, step):
                level = sign * TRACK_AMPLITUDE / 2 * math.sin(2 * math.pi * frequency * instant)
                points.append(f"{instant:.6g} {{vdd/2+({level:.6g})}}")
            points.append(f"{sample:.6g} {held} {rise + PERIOD + 0.05e-9:.6g} {held}")
        return " ".join(points)

    circuit = driven_buffer(PERIOD, wave(1), wave(-1))
    stop = CLOCK_DELAY + (TRACK_SAMPLES + TRACK_SETTLING) * PERIOD + 0.2e-9
    vectors = simulate(setup, "buffer_sine", circuit, f"""
{OPERATING_POINT}
save v(clk) v(hp) v(hn) v(outp) v(outn)
tran 10p {stop:.6g} 0 10p
write buffer_sine.raw
""", top=False)
    time = _vector(vectors, "time").real
    reads = measure.crossings(time, np.real(_vector(vectors, "v(clk)")), setup.vdd / 2, rising=True)
    if reads.size < TRACK_SAMPLES + TRACK_SETTLING + 1:
        raise ModelError(f"sampled sine: {reads.size} reads, {TRACK_SAMPLES + TRACK_SETTLING + 1} needed")
    reads = reads[TRACK_SETTLING + 1:TRACK_SETTLING + TRACK_SAMPLES + 1]
    held_wave = _difference(vectors, "hp", "hn")
    return (measure.sample(time, held_wave, reads), track_levels(time, held_wave, reads, PERIOD, buffer),
            measure.sample(time, _difference(vectors, "outp", "outn"), reads))


def track_levels(time, held, reads, period, buffer):
    """Mean of HP - HN over each track phase, from TRK rising to the sampling instant before each read."""
    return np.array([np.mean(measure.sample(time, held, np.linspace(read - period + buffer.track_delay,
                                                                    read - buffer.hold_time(period), 64)))
                     for read in reads])


def level_record(setup):
    """Whole circuit on DC pin levels, LEVELS one a period, read at each CLK rise: vectors and reads."""
    edges = " ".join(f"{{{CLOCK_DELAY}+{index}*per-0.25*per}} {previous} {{{CLOCK_DELAY}+{index}*per-0.25*per+100p}} {level}"
                     for index, (previous, level) in enumerate(zip(LEVELS, LEVELS[1:]), start=1))
    stop = CLOCK_DELAY + len(LEVELS) * PERIOD + 0.2e-9
    circuit = f"""
.param per={PERIOD}
VSUP vsup 0 {{vdd}}
RSUP vsup vdd 0.5
VLEV level 0 pwl(0 {LEVELS[0]} {edges})
BSP sp 0 v = {{vdd/2}} + v(level)
BSN sn 0 v = {{vdd/2}} - v(level)
RSP sp inp 50
RSN sn inn 50
VCK ck 0 pulse(0 {{vdd}} {CLOCK_DELAY} 100p 100p {{per/2-100p}} {{per}})
RCK ck clk 50
X1 inp inn clk outp outn vcmt vdd 0 bilt_top
COP outp 0 0.5p
CON outn 0 0.5p
""" + BIAS_STATE.replace("NB", "x1.nb").replace("PB", "x1.pb") + CLOCK_STATE + CORE_STATE
    commands = f"""
{tub_diode_fixes("x1.xcore")}
save v(clk) v(x1.trk) v(x1.pre) v(x1.hp) v(x1.hn) v(outp) v(outn) v(vdd) v(x1.xbuf.tap)
save v(x1.xbuf.nap) v(x1.xbuf.nan) v(x1.xbuf.pap) v(x1.xbuf.pan)
tran 10p {stop} 0 10p
write buffer_levels.raw
"""
    # Source stepping finds this circuit's operating point at most corners and gmin stepping at
    # the others; the runner rejects a run whose log reports either one failing.
    failures = []
    for method in (".option gminsteps=0", ""):
        try:
            return simulate(setup, "buffer_levels", method + "\n" + circuit, commands, top=True)
        except ModelError as error:
            failures.append(str(error))
    raise ModelError("; ".join(failures))


def _vector(vectors, name):
    try:
        return np.asarray(vectors[name.lower()])
    except KeyError:
        raise ModelError(f"vector {name} missing from the deck's output") from None


def _difference(vectors, positive, negative):
    return np.real(_vector(vectors, f"v({positive})") - _vector(vectors, f"v({negative})"))


# CLOCK PLAN AND RESIDUE

def clock_plan(time, clock, trk, pre, vdd):
    """(sample_delay, precharge_delay, track_delay) from the median over the record's periods."""
    try:
        clock_rise = measure.crossings(time, clock, vdd / 2, rising=True)
        clock_fall = measure.crossings(time, clock, vdd / 2, rising=False)
        trk_rise = measure.crossings(time, trk, vdd / 2, rising=True)
        trk_fall = measure.crossings(time, trk, vdd / 2, rising=False)
        pre_rise = measure.crossings(time, pre, vdd / 2, rising=True)
    except (ValueError, IndexError) as error:
        raise ModelError(f"clock plan: {error}") from None

    def following(edges, after):
        later = [edges[edges > instant][0] - instant for instant in after if np.any(edges > instant)]
        if not later:
            raise ModelError("clock plan: an edge is missing from the record")
        return float(np.median(later))

    return following(trk_fall, clock_fall), following(pre_rise, clock_rise), following(trk_rise, clock_rise)


def divider_residue(vectors, reads):
    """Residue of the A dividers: mean of the nfet-pair and pfet-pair dividers' fits."""
    time = _vector(vectors, "time").real
    held = measure.sample(time, _difference(vectors, "x1.hp", "x1.hn"), reads)
    residues = [fit_residue(held, measure.sample(time, _difference(vectors, f"x1.xbuf.{kind}ap", f"x1.xbuf.{kind}an"), reads))
                for kind in ("n", "p")]
    return float(np.mean(residues))


# CHARACTERISATION

def track_levels(time, held, reads, period, buffer):
    """Mean of HP - HN over each track phase, from TRK rising to the sampling instant before each read."""
    return np.array([np.mean(measure.sample(time, held, np.linspace(read - period + buffer.track_delay,
                                                                    read - buffer.hold_time(period), 64)))
                     for read in reads])


def characterise(setup):
    """Every buffer deck at the setup's corner, and the Buffer that they give."""
    levels, outputs = settled_transfer(setup)
    low_gain, offset, quadratic, cubic, quintic = fit_polynomial(levels, outputs)

    frequency, response = closed_loop(setup)
    band = (frequency >= AC_BAND[0]) & (frequency <= AC_BAND[1])
    numerator, denominator = fit_rational(frequency[band], response[band])
    misfit = float(np.max(np.abs(rational_response(numerator, denominator, frequency[band]) - response[band])))
    if misfit > 0.02:
        raise ModelError(f"closed-loop fit misses the ac response by {misfit:.3f}")
    ac_low, ac_high, doublet_hz, fast_numerator, fast_denominator = split_doublet(numerator, denominator)

    time, output = step_response(setup, STEP_SPAN)
    slew = fit_slew(time, output)

    coupling = supply_coupling(setup)
    supply_gain = float(coupling[1].real)
    supply_slope = float((coupling[2].real - coupling[0].real) / (SUPPLY_LEVELS[2] - SUPPLY_LEVELS[0]))

    vectors = level_record(setup)
    time = _vector(vectors, "time").real
    clock = np.real(_vector(vectors, "v(clk)"))
    reads = measure.crossings(time, clock, setup.vdd / 2, rising=True)
    if reads.size < len(LEVELS) + 1:
        raise ModelError(f"level record: {reads.size} reads, {len(LEVELS) + 1} needed")
    reads = reads[1:len(LEVELS) + 1]
    sample_delay, precharge_delay, track_delay = clock_plan(
        time, clock, np.real(_vector(vectors, "v(x1.trk)")), np.real(_vector(vectors, "v(x1.pre)")), setup.vdd)
    residue = divider_residue(vectors, reads)

    # The ac response's low end sees the A dividers' resistive copies, so the settled gain
    # comes from the clocked deck and the ac response gives only the doublet's ratio.
    buffer = Buffer(offset, quadratic, cubic, quintic, low_gain, low_gain * ac_high / ac_low, doublet_hz,
                    fast_numerator, fast_denominator, slew, 0.0, residue, supply_gain, supply_slope,
                    sample_delay, precharge_delay, track_delay)

    held, track, outputs = sampled_sine(setup, buffer)
    residual = outputs - buffer.output(held, track=track)
    return replace(buffer, settling_cubic=fit_settling_cubic(buffer.kept(held), residual))


def main():
    from model import noise

    try:
        setup = Setup.from_environment()
        buffer = characterise(setup)
        estimate = noise.characterise(setup, buffer.read_gain())
    except (ModelError, MeasureError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    for name, value in {**buffer.figures(), **estimate.figures()}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
