import math

import numpy as np
import pytest

from bilt import measure
from model import buffer
from model.buffer import Buffer, StateSpace
from model.spice import ModelError


def simple_buffer(**changes):
    """A buffer whose doublet and fast poles settle long before the read."""
    fields = dict(offset=0.0, quadratic=0.0, cubic=0.0, quintic=0.0, low_gain=1.0, high_gain=1.0,
                  doublet_hz=1e9, fast_numerator=(1.0,), fast_denominator=(1.0, 0.01), slew=1e12,
                  settling_cubic=0.0, residue=0.0, supply_gain=0.0, supply_slope=0.0, sample_delay=0.7e-9,
                  precharge_delay=0.6e-9, track_delay=2.7e-9)
    fields.update(changes)
    return Buffer(**fields)


# STATIC TRANSFER

def test_polynomial_gives_its_coefficients_back():
    levels = np.linspace(-0.8, 0.8, 17)
    outputs = 0.9 * (0.002 + levels - 0.01 * levels ** 2 + 0.04 * levels ** 3 - 0.02 * levels ** 5)
    gain, offset, quadratic, cubic, quintic = buffer.fit_polynomial(levels, outputs)
    assert gain == pytest.approx(0.9, rel=1e-9)
    assert offset == pytest.approx(0.002, abs=1e-9)
    assert quadratic == pytest.approx(-0.01, abs=1e-9)
    assert cubic == pytest.approx(0.04, abs=1e-9)
    assert quintic == pytest.approx(-0.02, abs=1e-9)


def test_polynomial_needs_levels():
    with pytest.raises(ModelError, match="at least 6"):
        buffer.fit_polynomial([0.1, 0.2], [0.1, 0.2])
    with pytest.raises(ModelError, match="distinct"):
        buffer.fit_polynomial([0.1] * 8, [0.1] * 8)


def test_inverted_transfer_fails():
    levels = np.linspace(-0.8, 0.8, 9)
    with pytest.raises(ModelError, match="not positive"):
        buffer.fit_polynomial(levels, -levels)


def test_cubic_gives_known_hd3_on_a_sine():
    amplitude, cubic = 0.6, 0.05
    phase = 2 * math.pi * 3 * np.arange(64) / 64
    sine = amplitude * np.sin(phase)
    spectrum = measure.power_spectrum(sine + cubic * sine ** 3)
    expected = 10 * math.log10(spectrum[9] / spectrum[3])
    assert buffer.hd3_dbc(cubic, 0.0, amplitude) == pytest.approx(expected, abs=0.01)
    assert buffer.hd3_dbc(cubic, 0.0, amplitude) == pytest.approx(
        20 * math.log10(cubic * amplitude ** 2 / 4 / (1 + 3 * cubic * amplitude ** 2 / 4)), abs=1e-9)


# CLOSED LOOP

def response(frequency, zero_hz, pole_hz, fast_hz, low_gain=0.9):
    s = 2j * math.pi * np.asarray(frequency)
    doublet = low_gain * (1 + s / (2 * math.pi * zero_hz)) / (1 + s / (2 * math.pi * pole_hz))
    fast = 1 / (1 + s / (2 * math.pi * fast_hz[0])) / (1 + s / (2 * math.pi * fast_hz[1]))
    return doublet * fast


def test_rational_fit_finds_doublet_and_poles():
    frequency = np.logspace(5.5, 9.2, 120)
    numerator, denominator = buffer.fit_rational(frequency, response(frequency, 19e6, 25e6, (260e6, 400e6)),
                                                 zeros=1, poles=3)
    poles = sorted(abs(pole) for pole in buffer.roots_hz(denominator))
    assert poles == pytest.approx([25e6, 260e6, 400e6], rel=1e-3)
    low, high, doublet, fast_numerator, fast_denominator = buffer.split_doublet(numerator, denominator)
    assert low == pytest.approx(0.9, rel=1e-4)
    assert high == pytest.approx(0.9 * 25 / 19, rel=1e-3)
    assert doublet == pytest.approx(25e6, rel=1e-3)
    assert sorted(abs(pole) for pole in buffer.roots_hz(fast_denominator)) == pytest.approx([260e6, 400e6], rel=1e-3)


def test_one_pole_fit_and_step():
    frequency = np.logspace(5, 9, 60)
    s = 2j * math.pi * frequency
    numerator, denominator = buffer.fit_rational(frequency, 1 / (1 + s / (2 * math.pi * 100e6)), zeros=0, poles=1)
    assert abs(buffer.roots_hz(denominator)[0]) == pytest.approx(100e6, rel=1e-6)
    system = StateSpace.from_rational(numerator, denominator)
    tau = 1 / (2 * math.pi * 100e6)
    state = system.advance(np.zeros(1), 1.0, tau)
    assert system.output(state, 1.0) == pytest.approx(1 - math.exp(-1), rel=1e-6)


def test_rational_fit_rejects_garbled_response():
    frequency = np.logspace(5, 9, 40)
    values = np.ones(40, dtype=complex)
    values[3] = np.nan
    with pytest.raises(ModelError, match="non-finite"):
        buffer.fit_rational(frequency, values)
    with pytest.raises(ModelError, match="points"):
        buffer.fit_rational(frequency[:5], values[:5])


def test_doublet_must_be_real_and_stable():
    numerator, denominator = (1.0, -1.0), (1.0, 0.5)    # zero in the right half plane
    with pytest.raises(ModelError, match="doublet"):
        buffer.split_doublet(numerator, denominator)


# STEP, RESIDUE AND CLOCK PLAN

def test_slew_of_a_ramp_either_way():
    time = np.linspace(0, 2e-9, 201)
    ramp = np.clip(0.8e9 * time, 0, 0.8)
    assert buffer.fit_slew(time, ramp) == pytest.approx(0.8e9, rel=1e-6)
    assert buffer.fit_slew(time, -ramp) == pytest.approx(0.8e9, rel=1e-6)
    with pytest.raises(ModelError, match="equal in number"):
        buffer.fit_slew(time, ramp[:-1])


@pytest.mark.parametrize("residue", [-0.002, 0.01])
def test_residue_recovered_with_its_sign(residue):
    held = np.array([0.0, 0.6, -0.6, -0.6, 0.6, 0.6, 0.0, -0.6, 0.3])
    divider = 0.48 * (held + residue * np.roll(held, 1)) + 1.3
    assert buffer.fit_residue(held, divider) == pytest.approx(residue, abs=1e-9)


def test_residue_needs_separable_levels():
    with pytest.raises(ModelError, match="separate"):
        buffer.fit_residue(np.full(6, 0.4), np.full(6, 0.2))


def test_clock_plan_from_square_waves():
    time = np.arange(0, 40e-9, 1e-12)
    period = 10e-9

    def square(rise, width):
        phase = (time - rise) % period
        return np.where(phase < width, 1.8, 0.0)

    clock = square(0.5e-9, 5e-9)
    trk = square(0.5e-9 + 2.7e-9, 5e-9 + 0.7e-9 - 2.7e-9)
    pre = square(0.5e-9 + 0.6e-9, 1.0e-9)
    sample_delay, precharge_delay, track_delay = buffer.clock_plan(time, clock, trk, pre, 1.8)
    assert sample_delay == pytest.approx(0.7e-9, abs=2e-12)
    assert precharge_delay == pytest.approx(0.6e-9, abs=2e-12)
    assert track_delay == pytest.approx(2.7e-9, abs=2e-12)


def test_clock_plan_with_a_dead_phase_fails():
    time = np.arange(0, 40e-9, 1e-12)
    clock = np.where(((time - 0.5e-9) % 10e-9) < 5e-9, 1.8, 0.0)
    with pytest.raises(ModelError, match="missing"):
        buffer.clock_plan(time, clock, np.zeros_like(time), clock, 1.8)


# THE BUFFER'S OUTPUT

def test_settled_buffer_applies_static_transfer_and_residue():
    model = simple_buffer(low_gain=0.95, high_gain=0.95, cubic=0.04, residue=-0.01)
    held = np.array([0.5, -0.3, 0.1, 0.6])
    kept = held - 0.01 * np.roll(held, 1)
    expected = 0.95 * (kept + 0.04 * kept ** 3)
    assert model.output(held) == pytest.approx(expected, abs=1e-6)
    assert model.kept(held)[0] == pytest.approx(0.5 - 0.01 * 0.6)    # the previous of the first is the last


def test_doublet_carries_only_the_slow_path():
    held = np.full(4, 0.4)
    early = simple_buffer(low_gain=0.9, high_gain=1.2, doublet_hz=1e3).output(held)
    late = simple_buffer(low_gain=0.9, high_gain=1.2, doublet_hz=1e12).output(held)
    assert early == pytest.approx(np.full(4, 1.2 * 0.4), rel=1e-3)
    assert late == pytest.approx(np.full(4, 0.9 * 0.4), rel=1e-3)


def test_slew_bounds_the_read():
    held = np.array([0.8, -0.8, 0.8, -0.8])
    hold = simple_buffer().hold_time()
    bounded = simple_buffer(slew=0.1 / hold).output(held)
    free = simple_buffer().output(held)
    assert free == pytest.approx(held, abs=1e-6)
    assert np.abs(bounded) == pytest.approx(np.full(4, 0.1), abs=1e-3)   # the output starts each hold near zero


def test_settling_cubic_adds_at_the_read():
    held = np.array([0.5, -0.3, 0.1, 0.6])
    added = simple_buffer(settling_cubic=0.005).output(held) - simple_buffer().output(held)
    assert added == pytest.approx(0.005 * held ** 3, abs=1e-12)


@pytest.mark.parametrize("cubic", [0.005, -0.004])
def test_settling_cubic_fit_ignores_linear_errors(cubic):
    kept = 0.35 * np.sin(2 * math.pi * 3 * np.arange(16) / 16 + 0.2)
    residual = 0.0003 - 0.01 * kept + 0.02 * np.roll(kept, 1) + cubic * kept ** 3
    assert buffer.fit_settling_cubic(kept, residual) == pytest.approx(cubic, rel=1e-6)


def test_settling_cubic_fit_rejects_garbled_input():
    kept = np.linspace(-0.5, 0.5, 16)
    with pytest.raises(ModelError, match="non-finite"):
        buffer.fit_settling_cubic(kept, np.full(16, np.nan))
    with pytest.raises(ModelError, match="equal in number"):
        buffer.fit_settling_cubic(kept, np.zeros(15))


def test_supply_coupling_adds_at_the_reads():
    model = simple_buffer(supply_gain=0.01, supply_slope=0.002)
    held = np.array([0.5, -0.5])
    ripple = np.array([0.01, -0.01])
    added = model.output(held, supply=ripple) - model.output(held)
    assert added == pytest.approx((0.01 + 0.002 * held) * ripple, abs=1e-12)


def test_output_rejects_garbled_held_values():
    model = simple_buffer()
    with pytest.raises(ModelError, match="non-finite"):
        model.output(np.array([0.1, np.nan, 0.2]))
    with pytest.raises(ModelError, match="at least 2"):
        model.output(np.array([0.1]))
    with pytest.raises(ModelError, match="one for each"):
        model.output(np.array([0.1, 0.2]), track=np.zeros(3))


def test_clock_plan_must_fit_the_period():
    with pytest.raises(ModelError, match="does not fit"):
        simple_buffer(track_delay=0.3e-9).output(np.array([0.1, 0.2]))
